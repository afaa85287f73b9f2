// Behavioural model of fold_slice: the folding transfer of its three outputs, with one pole per pair.
`include "constants.vams"
`include "disciplines.vams"

// One pair's saturating characteristic, centred on its ladder tap and filtered by its own pole
`define PAIR(node, amp, cen, wid, tau) \
    I(node) <+ V(node) - amp * tanh((V(VIN, VSS) - V(REFLO, VSS) - cen * V(REFHI, REFLO) / span) / wid); \
    I(node) <+ ddt(tau * V(node));

`define OUTPUT(plus, minus, level, n0, n1, n2, n3, n4, cm0, cm1, cm2) \
    V(plus, VSS) <+ cm0 + cm1 * V(VIN, REFLO) + cm2 * V(VIN, REFLO) * V(VIN, REFLO) \
        + 0.5 * (level + V(n0) + V(n1) + V(n2) + V(n3) + V(n4)); \
    V(minus, VSS) <+ cm0 + cm1 * V(VIN, REFLO) + cm2 * V(VIN, REFLO) * V(VIN, REFLO) \
        - 0.5 * (level + V(n0) + V(n1) + V(n2) + V(n3) + V(n4));

module fold_slice_va(VDD, VSS, VIN, REFLO, REFHI, REFBOT, IBIAS,
                     OUTA_P, OUTA_N, OUTI_P, OUTI_N, OUTB_P, OUTB_N);
    inout VDD, VSS, VIN, REFLO, REFHI, REFBOT, IBIAS;
    inout OUTA_P, OUTA_N, OUTI_P, OUTI_N, OUTB_P, OUTB_N;
    electrical VDD, VSS, VIN, REFLO, REFHI, REFBOT, IBIAS;
    electrical OUTA_P, OUTA_N, OUTI_P, OUTI_N, OUTB_P, OUTB_N;
    electrical na0, na1, na2, na3, na4, ni0, ni1, ni2, ni3, ni4, nb0, nb1, nb2, nb3, nb4;

    // LADDER AND SUPPLY
    parameter real span = 0.8 from (0:inf);           // REFHI - REFLO of the fit
    parameter real r_ladder = 171.7k from (0:inf);    // REFHI to REFLO
    parameter real r_extension = 30k from (0:inf);    // REFLO to REFBOT, with the bias string
    parameter real r_ibias = 318k from (0:inf);       // IBIAS to VSS
    parameter real i_vdd = 90u;                       // VDD to VSS

    // OUTPUT A: offset, then the bottom dummy (0) and the pairs (1 to 4)
    parameter real level_a = 0;
    parameter real amp_a0 = 0, amp_a1 = 0, amp_a2 = 0, amp_a3 = 0, amp_a4 = 0;
    parameter real cen_a0 = 0, cen_a1 = 0, cen_a2 = 0, cen_a3 = 0, cen_a4 = 0;
    parameter real wid_a0 = 0.1 from (0:inf), wid_a1 = 0.1 from (0:inf), wid_a2 = 0.1 from (0:inf),
                   wid_a3 = 0.1 from (0:inf), wid_a4 = 0.1 from (0:inf);
    parameter real tau_a0 = 0 from [0:inf), tau_a1 = 0 from [0:inf), tau_a2 = 0 from [0:inf),
                   tau_a3 = 0 from [0:inf), tau_a4 = 0 from [0:inf);
    parameter real cm0_a = 1, cm1_a = 0, cm2_a = 0;

    // OUTPUT I
    parameter real level_i = 0;
    parameter real amp_i0 = 0, amp_i1 = 0, amp_i2 = 0, amp_i3 = 0, amp_i4 = 0;
    parameter real cen_i0 = 0, cen_i1 = 0, cen_i2 = 0, cen_i3 = 0, cen_i4 = 0;
    parameter real wid_i0 = 0.1 from (0:inf), wid_i1 = 0.1 from (0:inf), wid_i2 = 0.1 from (0:inf),
                   wid_i3 = 0.1 from (0:inf), wid_i4 = 0.1 from (0:inf);
    parameter real tau_i0 = 0 from [0:inf), tau_i1 = 0 from [0:inf), tau_i2 = 0 from [0:inf),
                   tau_i3 = 0 from [0:inf), tau_i4 = 0 from [0:inf);
    parameter real cm0_i = 1, cm1_i = 0, cm2_i = 0;

    // OUTPUT B
    parameter real level_b = 0;
    parameter real amp_b0 = 0, amp_b1 = 0, amp_b2 = 0, amp_b3 = 0, amp_b4 = 0;
    parameter real cen_b0 = 0, cen_b1 = 0, cen_b2 = 0, cen_b3 = 0, cen_b4 = 0;
    parameter real wid_b0 = 0.1 from (0:inf), wid_b1 = 0.1 from (0:inf), wid_b2 = 0.1 from (0:inf),
                   wid_b3 = 0.1 from (0:inf), wid_b4 = 0.1 from (0:inf);
    parameter real tau_b0 = 0 from [0:inf), tau_b1 = 0 from [0:inf), tau_b2 = 0 from [0:inf),
                   tau_b3 = 0 from [0:inf), tau_b4 = 0 from [0:inf);
    parameter real cm0_b = 1, cm1_b = 0, cm2_b = 0;

    analog begin
        // LADDER AND SUPPLY
        I(REFHI, REFLO) <+ V(REFHI, REFLO) / r_ladder;
        I(REFLO, REFBOT) <+ V(REFLO, REFBOT) / r_extension;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
        I(VDD, VSS) <+ i_vdd;

        // PAIRS
        `PAIR(na0, amp_a0, cen_a0, wid_a0, tau_a0)
        `PAIR(na1, amp_a1, cen_a1, wid_a1, tau_a1)
        `PAIR(na2, amp_a2, cen_a2, wid_a2, tau_a2)
        `PAIR(na3, amp_a3, cen_a3, wid_a3, tau_a3)
        `PAIR(na4, amp_a4, cen_a4, wid_a4, tau_a4)
        `PAIR(ni0, amp_i0, cen_i0, wid_i0, tau_i0)
        `PAIR(ni1, amp_i1, cen_i1, wid_i1, tau_i1)
        `PAIR(ni2, amp_i2, cen_i2, wid_i2, tau_i2)
        `PAIR(ni3, amp_i3, cen_i3, wid_i3, tau_i3)
        `PAIR(ni4, amp_i4, cen_i4, wid_i4, tau_i4)
        `PAIR(nb0, amp_b0, cen_b0, wid_b0, tau_b0)
        `PAIR(nb1, amp_b1, cen_b1, wid_b1, tau_b1)
        `PAIR(nb2, amp_b2, cen_b2, wid_b2, tau_b2)
        `PAIR(nb3, amp_b3, cen_b3, wid_b3, tau_b3)
        `PAIR(nb4, amp_b4, cen_b4, wid_b4, tau_b4)

        // OUTPUTS
        `OUTPUT(OUTA_P, OUTA_N, level_a, na0, na1, na2, na3, na4, cm0_a, cm1_a, cm2_a)
        `OUTPUT(OUTI_P, OUTI_N, level_i, ni0, ni1, ni2, ni3, ni4, cm0_i, cm1_i, cm2_i)
        `OUTPUT(OUTB_P, OUTB_N, level_b, nb0, nb1, nb2, nb3, nb4, cm0_b, cm1_b, cm2_b)
    end
endmodule
