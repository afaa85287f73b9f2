Tracking bias cell
==================

With a fixed bias current the load drop I R_L follows the resistor corner, so the top pair runs
out of drain voltage at the slow corners and the slope falls at the fast ones (Design review of
the fold slice plan, finding 2). The bias cell holds one fold of the ladder, REFLO less REFBOT
(200 mV), across a string of the slice's own res_high_po units and copies the string's current
into every tail and bleed finger. I R_L is then set by the ratio of two strings of the same unit,
whatever the corner and the temperature. IBIAS only biases the cell's amplifier.

Circuit
-------

The amplifier (MA1, MA2 with the PMOS mirror MPL1, MPL2) drives NBIAS, the gate of every tail.
NBIAS also drives a tail finger (MNS) into a PMOS diode (MPD), and MP copies the diode's current
onto the string from X down to REFBOT. The loop settles where V(X) equals REFLO, so the string
carries 0.2 V over its resistance. The bleed's PBIAS is a second copy outside the loop, a tail
finger (MNSINK) into a bleed finger (MPREF), so the four bleeds' gates add no pole inside it.

The amplifier drives an NMOS gate at 0.65 to 0.70 V rather than PBIAS because the kit's
pfet_01v8 needs 1.1 to 1.2 V of VSG at these currents. An NMOS-input stage cannot pull PBIAS down
to 0.30 V while its own tail sits at REFLO less a VGS, which is 0.47 V at slice_pos 6 (Design
review of the slice plan, finding 28).

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source
     - size (design file)
   * - MNI
     - nfet_01v8
     - IBIAS, IBIAS, VSS
     - bias.amp_ref, the IBIAS diode (2 uA)
   * - MNT
     - nfet_01v8
     - TAIL, IBIAS, VSS
     - bias.amp_tail, half of MNI's width (1 uA)
   * - MA1, MA2
     - nfet_01v8_lvt
     - AMP, X, TAIL and MIR, REFLO, TAIL
     - bias.amp_in
   * - MPL1, MPL2
     - pfet_01v8
     - MIR, MIR, VDD and AMP, MIR, VDD
     - bias.amp_load
   * - MNS, MNSINK
     - nfet_01v8
     - PD, NBIAS, VSS and PBIAS, NBIAS, VSS
     - bias.nsink, one tail finger
   * - MPD, MP, MPREF
     - pfet_01v8
     - PD, PD, VDD and X, PD, VDD and PBIAS, PBIAS, VDD
     - bias.pref, one bleed finger
   * - RB
     - res_high_po
     - X to REFBOT
     - bias.units units in series

The input pair and its loads carry 0.5 uA a side near weak inversion. The input pair's drains
then stay 0.15 V or more above its tail node at slice_pos 6 and every corner, where REFLO
is 150 mV higher than at slice_pos 0. The sizer sets the string's length so that it carries
2 uA at tt (gerfold/sizer.py, bias_units), the current of one tail finger.

The cell's ports are VDD, VSS, IBIAS, REFLO, REFBOT, AMP, NBIAS and PBIAS. fold_slice joins AMP
to NBIAS. The two stay apart in the cell, so that the loop bench can break the loop at the
cell's own pins, and the cell is laid out, checked and extracted on its own as well
(signoff/fold_slice.toml, cell bias).

Budget
------

The budget takes the amplifier as ideal. MP carries 0.2 V over the string, and MPD carries
MP's current at its own VSD. NBIAS follows from MNS at the drain voltage of the diode, and
PBIAS from MNSINK into MPREF (budget.Slice, _bias). The supply counts IBIAS, the amplifier's
tail, MPD, the string and MNSINK besides the tails and the ladder. In the offset budget a step
in MP, MPD, MNS, the amplifier or the string scales every tail and bleed together, and MNSINK
and MPREF scale the bleed alone. Neither moves a crossing to first order. The amplifier's
systematic offset is not modelled. It leaves V(X) up to 3.2 mV below REFLO, 1.6 % of the string
current, at ss_cold and slice_pos 6 on the schematic.

Benches
-------

Two benches of our own hold the cell, each with a row in signoff/fold_slice.toml.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - row
   * - startup
     - The whole slice with VDD ramped from 0 to 1.5 V in 10 us. The references and VIN rise
       with the supply (order 0) or in the 10 us after it (order 1). The figure is the time,
       after the end of the last ramp, from which the supply current stays within 1 % of
       its mean over the last 5 us of the 60 us run.
     - bias_settle, at most 10 us, both orders, slice_pos 0 and 6
   * - bias_loop
     - The bias cell alone, the loop broken between AMP and NBIAS by a 1 GH inductor for the
       operating point and driven at NBIAS through a 1 F capacitor. AMP carries kit-device
       copies of every gate that NBIAS drives in the slice (ten tails, MNS and MNSINK). It
       prints the phase margin, the DC loop gain, the unity-gain frequency and V(X) less
       REFLO.
     - bias_phase_margin, at least 60 degrees, slice_pos 0 and 6

Results
-------

``signoff run signoff/fold_slice.toml`` on the build of commit 6de110c (make emit layout
extract), on the extracted netlists of both cells, gave these figures over the five
corners, both slice positions and both orders.

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
     - row
   * - settling after the last ramp (us)
     - 0.06
     - 1.66 (ss_cold, order 0, slice_pos 0)
     - at most 10, met
   * - phase margin (degrees)
     - 82.4 (ss_cold, slice_pos 6)
     - 85.2
     - at least 60, met
   * - DC loop gain (dB)
     - 40.2
     - 44.5
     - printed only
   * - unity-gain frequency (kHz)
     - 470
     - 664
     - printed only
   * - V(X) less REFLO (mV)
     - -3.13
     - 1.53
     - printed only
   * - supply current, crossing bench (uA)
     - 83.7
     - 110.9 (ff_cold)
     - at most 200, met

The supply current tracks the resistors: 83.7 uA at the slow corners and 110.9 uA at ff_cold.
``gerfold check`` holds the load drop, (2.5 - b) I R_L at a crossing, to ngspice within 25 %
at every corner (doc/check.rst). On the emitted netlist of this sizing the 80 predicted drops
were within 0.985 to 1.024 of ngspice's (``python3 -m gerfold check``).

The stress run (doc/stress.rst) shows that the tracking holds the slice's current at 1.425 V and
the skewed corners, but it does not give the top pair more headroom, which the sizer holds at
1.5 V only.
