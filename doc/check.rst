Prediction check
================

``python3 -m gerfold check`` holds every figure that the sizer wrote into the design file to
ngspice on the netlist that ``gerfold emit`` wrote (build/netlist/fold_slice.spice). It runs at
every corner of the specification and at slice_pos 0 and 6, one ngspice process for each, and
prints one line per figure with the prediction, the ngspice figure, their ratio and a verdict.
CI runs it after the decomposition.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - held
   * - crossing error
     - within a quarter of its row's limit (0.25 mV), and with the simulated sign wherever
       the prediction is beyond 0.1 mV
   * - slope
     - signed, within 25 %. The design file keeps the magnitude and gives each slope row its
       sense, the sign of d(P - N)/dVIN, so an inverted output or a swapped port order fails
   * - sigma
     - within 25 % of a sensitivity run
   * - bandwidth, supply current
     - within 25 %
   * - load drop
     - within 25 %, at a1 to a4 and b1 to b4
   * - INL sum
     - the folder term, the least slope, the sum and the comparator's share each within
       25 % of the same term from the ngspice figures; the ladder term is an allowance, and
       the largest simulated tap error must stay under it
   * - area
     - not an ngspice figure; tests/test_area.py holds the area model to the built layouts

The load drop is VDD less the mean of a direct output pair at its crossing, which the budget
gives as (2.5 - b) I R_L for a tail current I and a bleed of b tail currents on each node. The
sizer solves the full slice model at each crossing of outputs A and B and writes the drop in mV
into the design file as one ``[predicted_drop.<crossing>]`` table per crossing, with a list of
two figures (slice_pos 0 and 6) for each corner. Beside each list, ``<corner>_bleed`` gives b
as the model finds it at the crossing, one node's bleed current over the tail current of the
crossing's pair. It is written for reading and is not checked, because the decks print no
bleed current.

A missing prediction or drop table, a crossing that ngspice does not find, an unread ngspice
line, an ngspice error, a missing netlist and a kit without the mismatch constants each fail
the check. The last line reads PASS, OPEN or FAIL. OPEN means that every miss is listed in
signoff/pending under ``gerfold:check:<figure>`` (the figure may hold ``*``). A listed row
under which nothing misses fails a whole run, as an unused row fails signoff.

The ngspice run
---------------

The check reads the emitted netlist with the decomposition's reader (doc/budget.rst) and
puts a 0 V source in series with the gate of every device and with every resistor string.
The ports may come in any order, but the deck connects them by position, as the benches do.

The sizer's figures include the wiring and the drain diffusions that it assumed
(``sizer.parasitics``, from the first slice's extraction in tests/cases). The emitted netlist
has neither, so the check loads it with the same parts before the run: a capacitor to VSS on
each output and used tap for its wiring, the P-N coupling of outputs A and B, and ``ad`` and
``pd`` on every pair and bleed drain on an output node, finger by finger as the sizer counts
them. The check therefore tests the model, and the wiring it assumed is left to signoff's runs
on the extracted netlist.

Each process sweeps VIN as the crossing bench does and prints the peak supply current of the
sweep. At each crossing it then runs ``op`` for the tap errors, ``tf`` from VIN for the signed
slope, ``tf`` from every series source, and ``ac`` from VIN for the bandwidth. One sigma of a
threshold (the kit's sw_mm_vth0 over the root of W L) or of a string (the kit's body and head
terms of each unit) times its transfer, over the slope, is that device's crossing shift, and
the shifts are summed in quadrature. One process holds every source of one corner and
position with one model load. The impedance runs of ``gerfold decompose`` are left out.

The simulated load drop needs no lines of its own. The ``op`` at each crossing already prints
the voltage across every resistor string for the string sigma, and the load strings run from
VDD to each output pin, so the drop is the mean of the two load strings of the output.

The decks carry no node sets. ngspice 45 crashed in the first ``tf`` after a ``.nodeset``, so
the seeding of the crossing and bandwidth benches (doc/benches.rst) is not used here.

Agreement on the sized slice
----------------------------

The run was ``taskset -c 0,1 python3 -m gerfold check`` on the design file of the commit that
added this page, whose sizes are those of 11531a7, with nothing else running. It took
2 minutes 34 s on two cores and compared 495 figures.

.. list-table::
   :header-rows: 1

   * - figure
     - prediction against ngspice
     - at
   * - crossing error
     - -0.461 to +0.062 mV apart
     - error_a1 ss_cold slice_pos 0, error_i2 ss_cold slice_pos 0
   * - slope
     - 0.990 to 1.023
     - slope_a1 ss_cold slice_pos 0, slope_b4 ss_hot slice_pos 6
   * - sigma
     - 0.994 to 1.012
     - sigma_i4 ss_hot slice_pos 6, sigma_a1 ss_cold slice_pos 0
   * - bandwidth
     - 0.839 to 1.045
     - bandwidth_b3 ss_hot slice_pos 6, bandwidth_a1 ff_hot slice_pos 0
   * - supply current
     - 0.992 to 1.008
     - ss_cold slice_pos 0, ff_cold slice_pos 6
   * - INL folder term
     - 8.13 against 7.84 mV
     -
   * - INL sum
     - 8.53 against 7.84 mV
     - the prediction carries the 0.4 mV ladder allowance
   * - least slope
     - 1.454 against 1.444 V/V
     -
   * - ladder term
     - allowance 0.4 mV, largest tap error 4.8e-10 mV
     -

Three figures miss, and each is listed in signoff/pending:

- error_a1 at ss_cold slice_pos 0, -2.685 predicted against -2.224 mV, and at ss_hot
  slice_pos 0, -2.550 against -2.282 mV. The fold-1 errors are the ones where the budget runs
  furthest from ngspice everywhere: i1 by up to 0.23 mV and b1 by up to 0.18 mV, inside the
  band.
- inl.comparator_allowed_mv, -3.32 against -2.30 mV. It is half an LSB less the sum, times the
  least slope, a difference of two near numbers that carries the fold-1 miss whole.

The fold-1 miss comes from the gm/ID tables. At the a1 crossing the bottom tails sit at
VDS 0.19 to 0.21 V, just above their VDSAT of 0.13 V, and the budget reads their current
linearly over a 50 mV VDS step across that knee, and linearly in log L between the 4 and 8 um
lengths of the grid. Against a single-device ngspice sweep at ss_cold the tables gave a tail
current step of 0.092 uA between the two lowest tails where ngspice gives 0.064 uA, and a
rise from VDS 0.21 to 0.70 V of 3.10 % where ngspice gives 2.95 %.

A table grid with 25 mV VDS steps and lengths of 3 and 6 um added (556 MB, 44 s on 8 cores)
brought the budget's error_a1 on the same sizes to -2.427 mV at ss_cold and -2.367 mV at
ss_hot, 0.20 and 0.09 mV from ngspice. ``gerfold size`` on those tables then settled on
another sizing (pairs 15.72/1.04 um, tails 8 uA, R_int 108 kOhm, REFLO 0.67 V), which it
predicts at -17.3 mV on error_a1, up to 3.8 mV sigma and a 28.6 mV INL sum, against 8.5 mV
for the sizing in the design file. That grid is therefore not kept. A finer grid has to come
together with a search that does not move to a far worse sizing when its model is corrected.

Sensitivity sigma against a 300-sample draw
-------------------------------------------

The draw was ``signoff sim signoff/fold_slice.toml crossing --corner tt --schematic --samples
300`` on the same emitted netlist, at the commit that added this page (2 minutes on 8 cores).
The sensitivity sigma is that of the check run above.

.. list-table::
   :header-rows: 1

   * - crossing
     - predicted
     - sensitivity, slice_pos 0
     - 300 samples, slice_pos 0
     - ratio
     - sensitivity, slice_pos 6
     - 300 samples, slice_pos 6
     - ratio
   * - a1
     - 1.700
     - 1.688
     - 1.676
     - 1.007
     - 1.659
     - 1.648
     - 1.007
   * - a2
     - 1.795
     - 1.790
     - 1.892
     - 0.946
     - 1.783
     - 1.885
     - 0.946
   * - a3
     - 1.828
     - 1.823
     - 1.863
     - 0.979
     - 1.817
     - 1.857
     - 0.979
   * - a4
     - 1.732
     - 1.728
     - 1.709
     - 1.011
     - 1.724
     - 1.706
     - 1.011
   * - i1
     - 1.232
     - 1.224
     - 1.146
     - 1.068
     - 1.207
     - 1.129
     - 1.068
   * - i2
     - 1.385
     - 1.381
     - 1.330
     - 1.038
     - 1.376
     - 1.326
     - 1.038
   * - i3
     - 1.425
     - 1.421
     - 1.497
     - 0.950
     - 1.417
     - 1.492
     - 0.949
   * - i4
     - 1.314
     - 1.312
     - 1.257
     - 1.043
     - 1.309
     - 1.255
     - 1.043
   * - b1
     - 1.712
     - 1.702
     - 1.568
     - 1.086
     - 1.681
     - 1.548
     - 1.086
   * - b2
     - 1.804
     - 1.799
     - 1.611
     - 1.117
     - 1.792
     - 1.606
     - 1.116
   * - b3
     - 1.825
     - 1.821
     - 1.903
     - 0.957
     - 1.815
     - 1.898
     - 0.956
   * - b4
     - 1.717
     - 1.714
     - 1.711
     - 1.002
     - 1.710
     - 1.708
     - 1.001

Every crossing agrees within 15 %, the worst by 11.7 % at b2. A sigma read from 300 samples
scatters by about 4 % (one over the root of 600), and both slice positions use the same
samples, so the two columns are not independent. b2 lies about three of those standard errors
from the sensitivity figure and b1 two. The draw varies every statistical parameter of the
kit's models, the sensitivity run only the thresholds and the resistors, so that gap is noted
here and not explained further.

Second simulation
-----------------

The same ``signoff sim`` run printed the nominal crossing bench on the emitted netlist at tt.
Its errors of a2 and i3 (0.5003 and -0.555 mV at slice_pos 0) are those of the check's
ngspice run to the printed digit. Its slopes of 2.0353 and 2.0133 V/V (a derivative of the
swept output) lie within 0.05 % of the check's ``tf`` figures of 2.0362 and 2.0143, and its
supply current of 109.673 uA is the check's 109.67 uA. The bench has no stamped wiring, so its
bandwidth is not compared here. The tap errors, 4.8e-10 mV at most, are those of the ladder
bench on the schematic (doc/ladder_bench.rst).

Load drop on a later sizing
---------------------------

The load drops were added after the run above and compared in a run of their own,
``taskset -c 0,1 python3 -m gerfold check --corners tt ss_hot --slice-pos 0 6 -j 2``. It ran
on a later sizing (tails of 5 x 2.08 uA, R_L 30.8 kOhm at tt, bleed 1.20), with the design
file that ``gerfold size --compromise`` wrote for it and the netlist that ``gerfold emit``
wrote from that file, and took 1 minute 51 s on two cores. The other corners were not run for
the drop.

.. list-table::
   :header-rows: 1

   * - corner
     - predicted
     - ngspice
     - prediction over ngspice
   * - tt
     - 421.3 to 439.5 mV
     - 421.1 to 438.1 mV
     - 1.000 to 1.003
   * - ss_hot
     - 417.9 to 434.5 mV
     - 426.6 to 442.6 mV
     - 0.980 to 0.982

The drop rises from fold 1 to fold 4 and from slice_pos 0 to 6 in both. At ss_hot the budget
runs 8 to 9 mV low at every crossing.

Planted faults
--------------

Two [[fault]] entries run the check at tt and slice_pos 0 on a patched copy (doc/faults.rst):

- port_order_swapped lists OUTA_N before OUTA_P in the emitted cell. Every error still agrees,
  because the crossing of an inverted output lies where it was, and slope_a2 and slope_a3 fail
  on their sign.
- inl_offset_minimum makes the budget's INL sum take the least offset terms. The folder term
  that the sizer records is still the largest, and inl.sum_mv fails.

tests/test_check.py runs both on patched copies beside a clean one and holds the rules above
with synthetic figures: cases 24 % and 26 % off in both directions, crossing errors of
+0.3 against -0.3 mV (a miss) and +0.05 against -0.05 mV (agreement), and missing or garbled
predictions. tests/test_drop.py does the same for the load drop, and holds the budget's drops
at tt for the committed design file to (2.5 - b) I R_L by hand within 5 %, so that a factor of
two or a wrong sign fails.
