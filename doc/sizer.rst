Sizer
=====

``gerfold size`` sizes the slice for the converter described in specs/fold_slice.toml and
writes designs/fold_slice.toml. It searches the device sizes, the load and interpolator
strings, the unit resistor and the placement of the range over a fast form of the budget
(doc/budget.rst), runs the full budget model on the best sizings at every corner and both
slice positions, and writes every row's predicted figure with its margin. A slope row also
carries its sense, the sign of d(P - N)/dVIN at the crossing, for ``gerfold check``
(doc/check.rst), which holds every predicted figure to ngspice. CI runs both and fails when
the committed design file differs from what the sizer writes.

Specification
-------------

.. list-table::
   :header-rows: 1

   * - key
     - product value
     - checked
   * - resolution
     - 6
     - only 6 bits are built (two 4-times folders, 32 ladder segments)
   * - input_range
     - 0.8 V
     - leaves 0.45 V of the supply; the tap step must be a multiple of 12.5 mV, the benches'
       two sweep steps
   * - supply
     - 1.5 V
     - 1.0 to 1.95 V, and equal to the vdd of every corner of the rows
   * - current_budget
     - 200 uA
     - at least ten tails at 4 uA and the 4 uA bias branch; it is the supply row's limit when
       lower than the locked one
   * - comparator_load
     - 50 fF
     - up to 1 pF on every output pin
   * - rows.limits
     - signoff/fold_slice.limits.toml
     - the rows and corners the sizing is held to

A missing, unknown or garbled key, a wrong or missing unit and a value out of range fail with
one line that names the key, and nothing is written.

What is searched
----------------

The topology is the first slice's. Twelve variables are searched.

.. list-table::
   :header-rows: 1

   * - variable
     - range
     - note
   * - tail fingers
     - 4 to 11
     - the tail current is the finger count times the bias string's current, about 2 uA at tt
       (the string's unit count is set from the unit length); MNS and MNSINK are one tail
       finger
   * - tail finger width, length
     - 1 to 6 um, 1 to 8 um
     - a finger is never wider than the pair finger
   * - pair width, length
     - 12 to 80 um, 0.56 to 3 um
     - an even finger count near 5 um a finger, each finger on a 10 nm grid
   * - bleed fingers
     - 4 to 20, even
     - b is the bleed finger count over the tail finger count; PREF is one bleed finger
   * - bleed finger width, length
     - 2.2 to 12 um, 1 to 8 um
     -
   * - unit length
     - 2 to 10 um
     - every resistor is a string of one res_high_po_0p69 unit
   * - load units, interpolator units
     - 6 to 24, 6 to 48
     -
   * - REFLO
     - 0.45 to 0.70 V
     - on a 5 mV grid

These ranges are the search's own. The sizes that the layout generator can draw are
layout/limits.py's (doc/layout.rst, Limits of the generator), and the sizer reads them from
there. The pair finger count is the even count nearest to 5 um a finger, which gives fingers
of 3.75 to 7.5 um over the pair range, and the shortest pair gate is the generator's 0.56 um.
Part of the space is not drawable: pair fingers under 4.40 um, tail fingers more than 1.12 um
narrower than the pair finger, and bleed fingers under 4.32 um, where MPREF takes the same
finger, or with units too short for the bias block. A sizing that the generator refuses is a
hard miss (layout) and never reaches the leaders, the full model or the reports. Its score is
not raised, because a penalty in the score sends the seeded search elsewhere: with one, the
search settled on REFLO 0.645 V, pairs of 33.66/0.67 um and seven tail fingers, a different
slice from the committed one (``gerfold size --compromise`` with the penalty in a scratch copy
of the change that added layout/limits.py).

The quick model
---------------

The search needs hundreds of evaluations, and the full budget model takes about a third of a
second a crossing. The quick model takes about 10 ms a corner. At each corner it solves
the bias mirror and the bleed reference from the tables, and then, at slice positions 0 and 6
and at folds 1 to 4 of folder A, the balanced pair with its tail and the load drop. From these
it gives

- the slope from the slope relation of the budget,
- the headroom of the bottom tail, the top pair and the bleed above their VDSAT,
- the supply at the top of the sweep,
- the sigma groups of the offset section of the plan (pair, tails, bleed, loads, ladder),
- the direct, interpolated and tap poles, where a tap of fold k carries about k reference
  gates (its own and those of the off pairs below the input),
- the crossing error of every fold of folder A from the steered and dummy pairs: each steered
  tail at its own source voltage, and each off device's residual.

The slope, the sigma groups, the bandwidths of folds 2 and 3 and the errors of folds 1 to 3
are then scaled, corner by corner, by factors that the full model sets at a calibration sizing
(a1, a2, i2 and a3 at slice_pos 0, used at both positions). The factors are set at the first
slice's hand sizes before the search, and again at the best sizing the search finds. Away from
its calibration the quick model stays within 25 % of the full one, and its errors within
0.25 mV (tests/test_sizer.py holds it to the full model at the committed design).

The search
----------

The rows that the slice has met are hard constraints (design review finding 21). The first
slice met five, and the first sized slice met error_a3, error_i3 and error_b3 as well.

- The error rows of folds 2 and 3 must stay 0.15 mV inside the 1 mV limit.
- The supply current must keep 3 % of the current budget free at the worst corner. The worst
  corner is computed, never assumed.
- The area from the layout generator's block sizes (gerfold/area.py) must leave 1200 um2 of the
  15000 um2 row for the bias cell, the dummy-tail replica and cascodes still to come.

Every other row is soft. For each of seven families the search takes the logarithm of the
figure over its row's limit, capped at 1, times four, plus the logarithm of the figure over its
target, capped at 1.1. It lowers the weighted sum of these. A family below its row's limit
thus counts five times as much as margin beyond the limit, and a family that meets its target
by 10 % stops pulling. Ratios below 1 % count as 1 %.

.. list-table::
   :header-rows: 1

   * - family
     - target
     - weight
   * - slope
     - the slope row's limit
     - 1
   * - sigma
     - the sigma row's limit over 1.30, 0.92 mV (design review finding 11)
     - 2
   * - bandwidth
     - the bandwidth row's limit
     - 0.5
   * - bottom tail, top pair and bleed headroom
     - 50 mV above VDSAT
     - 0.5 each
   * - error of folds 1 and 4
     - the error row's limit
     - 1

Sigma enters the INL sum three times over, so it weighs double. Bandwidth weighs half, because
the undecoupled taps hold it far below its row whatever the sizes. At full weight the search
gave up sigma and slope for bandwidth that stays out of reach. The end folds' errors enter the
INL sum whole. A missed hard row costs more than the worst soft score, so it never wins.

The search is scipy's differential evolution (a seeded first generation of 48 with the hand
sizes among them, and 8 more), run on two processes. After the second calibration, the best
sizing is stepped one variable at a time for 80 more evaluations. The leaders then go through
the full model at every corner and both positions, best first, until one holds the fold-2
error rows, three at most. That sizing is written, or the first of them where none holds.

The full model loads each output node and each used tap with the wiring and the P-N coupling of
the first slice's extraction, kept in tests/cases/first_slice_extracted.spice with the command
that made it and read by the budget's reader of extracted netlists. The drains on the output
nodes are the sizing's own fingers. The quick model takes the mean wiring of the direct outputs,
of the interpolated outputs and of the taps from the same file.

INL budget
----------

The INL sum is equation 4.1.2 of Design of a CMOS 6-bit Folding and Interpolating Analog to
Digital Converter (Chapter 4.1), recomputed as the plan states it. Each term is the largest
over the crossings and corners, and random terms enter at 3 sigma.

- The ladder term is an allowance of 0.4 mV for what the model leaves out (wire resistance and
  gradients). The ladder's random error is part of each crossing's sigma.
- The folder term is the largest ``|error| + 3 sigma`` over the twelve crossings, the corners
  and both positions.
- The comparator may add the rest of half an LSB (6.25 mV), referred to the input through the
  least slope. That offset, at 3 sigma at the comparator's input, is an output of the sizer.

A sizing whose sum without the comparator exceeds half an LSB is refused with the amount.

Infeasible specifications
-------------------------

Where no sizing meets every row and the INL sum, ``gerfold size`` prints each row with its
predicted figure and margin, the best figure that any searched sizing reached for each
family while the hard rows held, and a small table of the trade along the best front. It then
exits with 1 and writes nothing. With ``--compromise`` it writes the best sizing instead, and
the design file lists the rows it misses under ``[sizing] misses``. The committed design file is
such a compromise.

The test cases are in tests/cases. spec_infeasible.toml has a current budget of 120 uA and
ends with the rows it cannot meet. spec_easy.toml holds the product converter to loose rows
(slope 1 V/V, bandwidth 5 MHz, error 4 mV, sigma 2.5 mV, at tt, ss_hot and ff_hot) and ends
with a sizing that meets every row. The INL sum still refuses it.

The sized slice
---------------

``make size`` at 3437b32 wrote the committed design file in 53 s on two cores
(``taskset -c 6,7``, with the tables built).

.. list-table::
   :header-rows: 1

   * - part
     - first slice (by hand)
     - sized slice
   * - pair
     - 50/2 um, 10 fingers
     - 57.96/0.82 um, 12 fingers
   * - tail
     - 7 fingers of 4/4 um, 14 uA
     - 5 fingers of 4.83/6.63 um, 10 uA
   * - bleed
     - 10 fingers of 8/4 um, b = 1.43
     - 6 fingers of 11.36/3.53 um, b = 1.2
   * - unit resistor
     - res_high_po_0p69, L = 4.2 um
     - res_high_po_0p69, L = 4.11 um
   * - R_L, R_int at tt
     - 12 and 24 units, 30 and 60 kOhm
     - 11 and 21 units, 27.1 and 51.7 kOhm
   * - REFLO
     - 0.62 V
     - 0.70 V
   * - area
     - 14679 um2
     - 13721 um2, 1279 um2 inside the row

The higher range gives the bottom tails their headroom, which took error_a1 at ss_cold from
-17.1 mV to -2.2 mV. The shorter pairs and the lower tail current take the drain and gate
capacitance down, and the longer tails hold the fold-2 and fold-3 errors inside 0.6 mV.

signoff ran on the design of 3437b32, built by make emit layout extract. DRC, LVS and
extraction pass, and it meets 9 of the 50 binding rows: the errors of folds 2 and 3 on every
output, sigma_i1, the supply current and the area. The first slice met 5. The table below sets
the sizer's predicted worst figure of each row beside signoff's. The slope is predicted within
1 %, the errors within 0.5 mV (within 0.1 mV at folds 2 to 4), the bandwidth within 12 % and the
supply current within 1 %. The predicted sigma is the budget's one-sigma sensitivity sum, and
signoff's is a 40-sample draw, which scatters by about 11 % (design review finding 11). They
differ by up to 16 %. sigma_i1 is met by the draw (1.03 to 1.16 mV) although the budget
predicts 1.34 mV, so the sizer cannot hold that row as a hard constraint
(gerfold:sizer_sigma_i1 in signoff/pending).

.. include:: sizer_rows.rst

The INL sum of the sized slice is 8.53 mV before the comparator (0.4 mV ladder allowance and
8.13 mV folder term, set by error_a1 and the sigma of the direct outputs), 2.28 mV over half an
LSB, so ``gerfold size`` refuses it and the committed file is the compromise.

With the tracking bias cell
---------------------------

The tracking bias cell (doc/bias.rst) replaced the plain mirror, and the area model learned its
block of about 1,230 um2. The reserve fell from 1,200 to 600 um2, which is kept for the dummy
tail's replica and cascodes. ``make size`` then chose the sizing committed with the cell, and
``signoff run`` on its build (make emit layout extract, the tree committed as 6de110c) gave
these figures.

.. list-table::
   :header-rows: 1

   * - part
     - sized slice (3437b32)
     - with the bias cell
   * - pair
     - 57.96/0.82 um, 12 fingers
     - 49.8/0.97 um
   * - tail
     - 5 fingers, 10 uA
     - 4 fingers, 8.0 uA
   * - bleed
     - b = 1.2
     - b = 1.0
   * - R_L, R_int at tt
     - 27.1 and 51.7 kOhm
     - 34.9 and 40.2 kOhm
   * - REFLO
     - 0.70 V
     - 0.69 V
   * - area
     - 13721 um2
     - 14380 um2, with the bias block

The errors of folds 2 and 3 (0.45 to 0.57 mV and -0.51 to -0.63 mV), the supply current
(110.9 uA at ff_cold) and the area stay met, and the bias cell's own rows pass. The slope no
longer follows the resistor corner, but the search traded it for bandwidth at this sizing:
1.39 V/V at ff_hot against 1.96 V/V at the cold corners. sigma_i1 now misses (1.29 to
1.48 mV over 40 samples) and sigma_i2 is met (1.07 to 1.19 mV). The sensitivity run of
``gerfold check`` gives 1.17 to 1.34 mV for sigma_i1 on the new sizing, and the budget
predicted 1.34 mV at ss_hot for both, so the two rows moved mostly with the 40-sample draw,
which the cell's new devices changed.

Out of reach
------------

For each family the best figure that any searched sizing reached while the hard rows held
(quick model, the run at 3437b32):

.. list-table::
   :header-rows: 1

   * - family
     - best figure
     - sized slice (predicted)
   * - slope
     - 2.36 V/V
     - 1.45 V/V
   * - sigma
     - 1.82 mV
     - 1.96 mV
   * - bandwidth
     - 16.5 MHz
     - 6.9 MHz
   * - error of folds 1 and 4
     - 2.02 mV
     - 2.69 mV

No sizing of this topology meets the slope, sigma or bandwidth rows inside the area row with
the met rows held. The slope follows the resistor corner until the tracking bias is built, the
taps hold the bandwidth until they are decoupled, and the sigma needs about 9,400 um2 more
device area than the row leaves (What the first slice showed). The trade along the best front
of the same run (quick model):

.. list-table::
   :header-rows: 1

   * - slope, V/V
     - bandwidth at ss_hot, MHz
     - sigma, mV
     - current, uA
     - area, um2
   * - 1.08
     - 4.1
     - 1.82
     - 88.4
     - 12781
   * - 1.48
     - 6.8
     - 1.91
     - 111.2
     - 13721
   * - 1.59
     - 7.8
     - 2.06
     - 89.8
     - 12751
   * - 1.24
     - 8.8
     - 2.23
     - 111.6
     - 12997
   * - 1.32
     - 16.5
     - 2.79
     - 111.3
     - 11816

Limits
------

- The quick model's sigma, slope and bandwidth are fitted to the full model at two sizings in
  each run. Its end-fold errors at fold 4 are not calibrated.
- The search is short (432 differential-evolution candidates and 80 coordinate steps) to keep
  within the minute, and it finds different sizings for small changes of the model. Each of
  the runs that were tried while the sizer was written held the hard rows.
- sigma_i1, met by the 40-sample draw, is not a hard row of the search.
