Design review of the slice plan
===============================

The findings of Design review of the fold slice plan (table of findings) are kept here with
what this project does about each of them. The last column names the test or the
signoff row that covers a finding, or the row of signoff/pending under which it is still open.
A row of the locked specification is named as in signoff/fold_slice.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - Offset current on the node with fewer tails: no crossing at all.
     - critical
     - The bottom dummy pair steers its tail to the node that carries 2 or 3 tails
       (pair 0 in the folder cell).
     - Crossing bench, all 12 crossings found (error rows at both slice positions). In the
       first whole signoff run on the extracted netlist every crossing was found at every
       corner and both slice positions (doc/ci_run.rst).
   * - 2
     - With a fixed bias the slow corners raise the load drop by about 18 %, and the top
       pair drops out of saturation at ss_hot, slice_pos 6.
     - critical
     - Not fixed yet. The first slice has a plain mirror from IBIAS. The tracking bias
       cell comes with the sizer.
     - Slope rows at ss_hot, slice_pos 6; open under gerfold:bias_cell.
   * - 3
     - Slope, bandwidth at I and current do not close together.
     - critical
     - PMOS bleed on both outputs, and the current budget counts dummies, bias and ladder.
       ``gerfold size`` trades them (doc/sizer.rst). No sizing of this topology that it
       found meets slope and bandwidth together.
     - The supply row, met in CI; the slope and bandwidth rows, open under
       fold_slice:spec:slope_* and fold_slice:spec:bandwidth_*.
   * - 4
     - A dummy with its drain on VDD cancels only half the end residual.
     - critical
     - Full dummy pair with both drains on the outputs, its gate on the ladder extension
       from REFBOT (tap minus 8).
     - Error rows a1, b1, i1 at every corner.
   * - 5
     - A top dummy needs a reference above VDD and conducts backwards.
     - critical
     - No top dummy is placed. The top correction is open.
     - Error rows a4, b4, i4 at slice_pos 6; open under gerfold:top_correction.
   * - 6
     - DIBL of the steered tails leaves 0.55 to 0.71 mV of systematic error.
     - major
     - Not fixed yet (no tail cascodes). The budget predicts the steered tails' part of
       every crossing error, and ``gerfold check`` holds each predicted error to ngspice.
     - Error rows at both slice positions, met at folds 2 and 3 in CI; ``gerfold check``.
   * - 7
     - Half-length end segments of the ladder carry a full contact head and move the
       end taps by 1.1 to 1.8 mV.
     - major
     - Every resistor is a string of one unit; a half segment is one unit, a full
       segment two.
     - Ladder bench (doc/ladder_bench.rst), the error of every tap the slice uses.
   * - 8
     - A half-LSB search window turns planted faults into voided runs.
     - critical
     - Crossings searched within 100 mV and listed as may_fail; slope and .ac bias taken
       at the crossing found or at the ideal position.
     - tests/test_benches.py (a zero 99 mV away is found, one 101 mV away is not, and the
       slope and bandwidth are then taken at the ideal position). The three planted faults
       of the slice are [[fault]] entries (doc/faults.rst); the one that fails slope_a2 is
       open under fold_slice:faults:load_quarter_unit_slope. The sizer's fault
       (inl_offset_minimum) fails ``gerfold check``.
   * - 9
     - Magnitudes alone let an inverted output or a swapped P/N order pass the prediction
       check.
     - critical
     - The crossing bench prints signed slopes (slope_a1_signed and so on) beside the
       magnitudes. The design file gives each slope row its sense, and ``gerfold check``
       compares the slopes signed and the sign of every crossing error predicted beyond
       0.1 mV.
     - tests/test_check.py (signed slope and error cases) and the fault port_order_swapped,
       which swaps OUTA_P and OUTA_N in the emitted cell and fails ``gerfold check`` on
       slope_a2 and slope_a3 while every crossing error still agrees.
   * - 10
     - The minimum-for-maximum patch changes only the folder term and hides in the sum.
     - major
     - ``gerfold check`` compares the folder term, the least slope and the sum of the INL
       budget each on its own with the same terms from ngspice.
     - The fault inl_offset_minimum fails ``gerfold check`` on inl.sum_mv, and the budget's
       own test test_inl_sum_by_hand (tests/test_faults.py).
   * - 11
     - A 40-sample sigma scatters by 11 %.
     - major
     - The sizer targets 0.92 mV. ``gerfold check`` holds the predicted sigma to a
       deterministic sensitivity run, not to a draw.
     - tests/test_check.py (cases 24 % and 26 % off in both directions); the sensitivity
       sigma against a 300-sample run at tt in doc/check.rst, within 11.7 % at every
       crossing and both slice positions. sigma_i2 is met by signoff's draw alone, against
       the design file's 1.45 mV, and is open under gerfold:sizer_sigma_i2.
   * - 12
     - 400 mismatch runs take 22 to 27 minutes on two cores.
     - critical
     - No fault reruns the sigma rows.
     - The timed whole CI run on two cores (doc/ci_run.rst) took 20.3 minutes, 20 of them
       in the specification rows.
   * - 13
     - At the 1.425 V stress supply the top slope collapses.
     - major
     - The stress run is not built.
     - Open under gerfold:stress.
   * - 14
     - A PMOS source as the folding offset current leaves 4 to 5 mV of alternating error.
     - critical
     - The offset current comes from the bottom dummy pair's NMOS tail; the PMOS bleed is
       equal on both nodes.
     - Error rows a2, a3, i2, i3, b2, b3 at every corner.
   * - 15
     - The dummy's tail drain follows VIN, so the offset current is 3 % short at the first
       crossing and 1 % long at the fourth.
     - critical
     - Not fixed yet. The dummy tail is a plain mirror like the others.
     - Error rows a1, b1, i1 at slice_pos 0; open under gerfold:dummy_tail.
   * - 16
     - With the tracking bias every current rises by 18 % at ff_cold.
     - major
     - Belongs to the tracking bias cell and the sizer's current budget.
     - Supply row at ff_cold, slice_pos 6; open under gerfold:bias_cell.

Second review
-------------

A second reading of the plan gave three more cases. Only the third was simulated here.

- The bias loop's start-up and phase margin are printed but held to no limit. The tracking
  bias cell is not built, so the rule (phase margin of at least 60 degrees, and tail current
  settled after either order of VDD and the references, at every corner and both slice
  positions) stands in its pending row, gerfold:bias_cell.
- At slice_pos 6 the closing chain of the interpolator imitates an upper neighbour that the
  converter does not have, which can hide 4 to 7 mV at the top crossing. It needs the
  behavioural converter and a bench with the real neighbour. It is open as
  gerfold:closing_chain.
- The ladder's tap impedance with the pairs' gate capacitance limits the bandwidth. The case
  held. With the real ladder, the bandwidth bench on the schematic netlist at tt,
  slice_pos 0, gave 30 MHz at the first folds and 5 to 10 MHz at folds 2 to 4. With 2 pF
  (ideal, in a copy of the netlist) from each used tap to VSS, it gave 25 to 30 MHz at every
  crossing. The decoupling capacitors are not built yet, and the bandwidth rows are open.
  The budget now carries the tap as part of the ladder network (doc/budget.rst).

After the first slice
---------------------

The findings of Design review of the fold slice plan (After the first slice), with what this
project does about each of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 17
     - A decoupling capacitor on a tap leaves a zero, a pole and a drive of Cd / (Cd + Cx),
       so sizing it by the tap pole alone lets the budget agree while the row misses.
     - critical
     - The budget's tap relation holds the zero, the pole and the high-frequency drive, and
       the budget solves the whole ladder with every used tap loaded and fed by its
       reference devices, so the drive at 30 MHz is a term of its own. No decoupling
       capacitor is built yet.
     - The tap relation's unit test (tests/test_budget.py, with and without 1 pF of Cd); the
       tap terms r, c, f, h and drive at 30 MHz of doc/budget.rst against
       ``gerfold decompose``. The decoupled slice and its bandwidth rows are open under
       fold_slice:spec:bandwidth_*.
   * - 18
     - The 90 MHz V/V target holds for the direct outputs only; at I the direct and the
       interpolator time constants add.
     - critical
     - The budget computes the interpolated output from the node network, where the ring and
       the direct nodes load each other, and prints the relation 1 / (2 pi (tau_d + tau_I))
       beside it (bw_sum_mhz).
     - The interpolator pole (r_i, c_i, f_i) and bw of i2 and i3 in doc/budget.rst; the
       bandwidth rows bw_i1 to bw_i4 at ss_hot, open under fold_slice:spec:bandwidth_*.
   * - 19
     - S f = g I / (4 pi C) holds whatever R_L, R_int, the bleed and the common mode are, so
       attempts that change only those cannot close the bandwidth.
     - major
     - The product is a budget relation, and the budget prints it per crossing (gbw_mhz).
       The attempts of the gain-bandwidth study are not made yet.
     - The relation's unit test at the first slice's point (48 MHz V/V); the attempts table
       is open under fold_slice:spec:bandwidth_*.
   * - 20
     - A constant-gm bias makes ff_hot, not ff_cold, the worst supply corner.
     - critical
     - The budget computes the supply peak over the sweep at every corner and slice position
       and picks the worst; no corner is assumed. The bias law is not chosen yet.
     - A budget test that picks the worst corner from ff_cold and ff_hot given in both
       orders, with either one the larger; the supply row at every corner; the bias law is
       open under gerfold:bias_cell.
   * - 21
     - The rows that the first slice met fail CI once missed, but the plan still adds parts
       that take area.
     - major
     - The area is a function of the device sizes, taken from the layout generator's own
       block sizes (gerfold/area.py), so the sizer holds the area row with 1,200 um2 kept
       in reserve.
     - tests/test_area.py (the model against four built layouts); the area row in every CI
       run.

Before the design closure
-------------------------

The tracking bias cell and a replica-biased dummy tail were proposed for the design closure
(signoff/pending, gerfold:bias_cell and gerfold:dummy_tail) and given, with the requirements
and the plan, to one more reviewer. The reviewer worked by hand and with small decks of kit
devices and ideal sources (no extraction, no Monte Carlo) and stopped at five findings. The
proposal then had the amplifier drive PBIAS directly, with the string's source MP and a PMOS
copy MPN into a diode for NBIAS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 28
     - The NMOS-input amplifier cannot pull PBIAS down to 0.30 to 0.43 V, where MP carries
       the string's current. At slice_pos 6 its input pair keeps 23 to 105 mV of VDS, the
       gain falls below 12, and V(X) misses REFLO by up to 19 mV (I_B 9.6 % low) at
       ff_cold, more at 1.425 V.
     - critical
     - The amplifier now drives NBIAS, an NMOS gate at 0.65 to 0.70 V. NBIAS sets a tail
       finger (MNS) into a PMOS diode (MPD), which MP copies onto the string, so the loop
       holds V(X) at REFLO. The bleed's PBIAS is a second copy (MNSINK into MPREF) outside the
       loop. The input pair and its loads run at 0.5 uA a side near weak inversion, which
       keeps the pair's drains 0.15 V or more above its tail node at slice_pos 6.
     - The loop bench prints V(X) - V(REFLO) (bias_track_mv) beside the loop gain at every
       corner and both slice positions (doc/bias.rst). No row holds it: the amplifier's
       systematic offset leaves -3.13 to +1.53 mV (up to 1.6 % of the string current) on the
       extracted cell in signoff's run of 6de110c.
   * - 29
     - A loop broken between the amplifier's output and a node that carries the gate load
       leaves the driver unloaded, so the bench reads the wrong dominant pole.
     - major
     - The loop is broken between AMP and NBIAS, and AMP carries kit-device copies of every
       gate that NBIAS drives in the slice (ten tails, MNS and MNSINK). The DC loop gain is
       printed beside the phase margin.
     - Row bias_phase_margin (60 degrees, cell bias, every corner, both slice positions), met
       at 82.4 to 85.2 degrees. The DC gain (bias_loop_db) is printed and held to no limit. It
       reads 40.2 to 44.5 dB on the extracted cell, too close to 40 dB for a row of that
       value.
   * - 30
     - A replica that gives the dummy's offset current its own reference path adds the
       mismatch of that path to every crossing, about 1.6 mV sigma, so sigma_i1 (met) would
       rise to about 2.0 mV.
     - critical
     - The replica is not built. Its study (doc/dummy_tail.rst) takes the replica's PMOS as
       a twin of the loop's PMOS, which does not remove the separate path. Before it is
       built the sizer must carry the replica's devices in sigma as a term common to A, B
       and I.
     - Open under gerfold:dummy_tail.
   * - 31
     - A constant offset current is not what each crossing needs: the balancing current
       moves by 0.5 to 0.9 % between the first and the fourth crossing, and the replica
       stops holding above VIN of about 1.1 V.
     - major
     - Not built (as finding 30). The study's figures at every corner include this effect.
     - Open under gerfold:dummy_tail.
   * - 32
     - One-finger references feed multi-finger tails and bleeds, and the kit model gives an
       nf 5 tail 5.09 to 5.27 times the current of its one-finger reference over the
       corners. The amplifier's random offset and MP against MPN give the global current
       about 2.7 % sigma.
     - minor
     - Not changed. The budget takes the ratio from the gm/ID tables per unit width, which
       do not hold the finger effect, and a common current error moves no crossing. The
       slope and top-headroom margins do not yet carry the global current sigma.
     - The supply and slope rows at every corner on the extracted netlist, where each finger
       is its own device.
