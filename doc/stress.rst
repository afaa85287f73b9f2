Stress run of the crossing bench
================================

The locked specification holds the slice at five corners, all at 1.5 V. The ranges it allows
reach further, and the design review found the top slope collapsing at a 1.425 V supply
(finding 13). ``python3 -m gerfold stress`` runs the crossing bench once at each stress corner
and at slice_pos 0 and 6, outside CI, and marks every figure against the locked limits. A miss
there is mended and made a row, or listed.

The bench is the deck that ``gerfold emit`` writes and signoff runs (build/benches/crossing.sp),
unchanged. The command puts signoff's header in front of it (models, seed 1, temperature, vdd
and slice_pos), includes the extracted netlist of the slice (``--netlist schematic`` takes the
emitted one), and starts ngspice with signoff's start-up file in the HSPICE mode, one thread a
run and at most three runs at a time.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - temperature
     - supply
     - resistors and capacitors
   * - ss_cold_low_r
     - ss
     - 0 C
     - 1.425 V
     - low
   * - ff_hot_high_r
     - ff
     - 85 C
     - 1.425 V
     - high
   * - sf
     - sf (slow NMOS, fast PMOS)
     - 27 C
     - 1.5 V
     - typical
   * - fs
     - fs (fast NMOS, slow PMOS)
     - 27 C
     - 1.5 V
     - typical

The slow and fast corners take the resistor and capacitor corner opposite to the locked ones,
so the loads move against the devices. The skewed corners move the PMOS sources against the
NMOS tails.

The kit's combined model library pairs each device corner (tt, ss, ff, sf, fs) with nominal
passives, and its passive corners (ll, hh, hl, lh) with typical devices only, so none of its
sections gives ss devices with low resistors. Each section is a list of includes, of which
three files carry the device corner (parameters_fet and the corners folder) and three the
passives (parameters_res, parameters_cap and the rescap pair). signoff loads a locked corner
as its device section with the passive files of the corner in place of the nominal ones, and
``gerfold stress`` names the same files one by one through the model lines of the gm/ID tables.
The tests hold each stress corner's includes to the kit's own device section with its
passive files changed in the same way.

To check the assembly, the same deck was run by hand at two locked corners at slice_pos 0.
At ss_hot it gave -2.279, -2.125, -1.945 and -1.576 mV at a1, i1, b1 and a4, and at ff_hot
slopes of 1.45 to 1.65 V/V. The open items record -2.28, -2.13, -1.95 and -1.58 mV and 1.45 to
1.66 V/V from signoff on the same slice.

Results
-------

Every run finished without an ngspice error, every line of its log was read, and all twelve
crossings were found at every corner and position. The table gives the worst figure of each
row family, the one nearest to or furthest past its limit. The limits are -1 to 1 mV for an
error, 3.0 V/V at least for a slope and 200 uA at most for the supply.

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - worst error (mV)
     - errors missed
     - worst slope (V/V)
     - slopes missed
     - supply (uA)
   * - ss_cold_low_r
     - 0
     - a1, -2.22
     - fold 1
     - i1, 1.71
     - 12
     - 110.5
   * - ss_cold_low_r
     - 6
     - i1, -1.23
     - fold 1
     - i1, 1.76
     - 12
     - 110.9
   * - ff_hot_high_r
     - 0
     - a1, -1.76
     - folds 1 and 4
     - i1, 1.92
     - 12
     - 109.0
   * - ff_hot_high_r
     - 6
     - i4, -3.06
     - folds 1 and 4
     - b4, 0.72
     - 12
     - 109.3
   * - sf
     - 0
     - a1, -1.57
     - fold 1
     - i1, 1.94
     - 12
     - 109.9
   * - sf
     - 6
     - i1, -1.18
     - fold 1
     - i1, 1.98
     - 12
     - 110.3
   * - fs
     - 0
     - a1, -2.35
     - fold 1
     - i1, 1.89
     - 12
     - 109.5
   * - fs
     - 6
     - i1, -1.26
     - fold 1
     - i1, 1.96
     - 12
     - 109.9

A fold missed means that its three crossings (a, i and b) all lie outside 1 mV. The errors of
folds 2 and 3 stay between -0.59 and 0.54 mV at every point, and the supply current stays near
110 uA, far inside its row.

Where the slice stops working
-----------------------------

The slice stops working at ff_hot_high_r, slice_pos 6, in its top fold. There the slopes fall
to 1.09 V/V at a4, 0.90 V/V at i4 and 0.72 V/V at b4, against 1.96 to 2.05 V/V in folds 1 to 3
of the same run, and the top errors grow to -1.63 mV at a4, -1.81 mV at b4 and -3.06 mV at
i4. The crossings are still found. At slice_pos 0 of the same corner the top fold keeps its
slope (2.08 to 2.13 V/V) but its errors miss at -1.54 to -1.69 mV.

This is finding 13 of the design review, where the reviewers' runs gave 0.4 to 1.65 V/V. As the
review expected, the high resistors and the 75 mV taken from the top headroom leave the top
pair too little drain voltage at slice_pos 6. As a check of the cause, the same corner was run
by hand at 1.5 V. The top slopes were then 1.92 to 2.05 V/V and the top errors -1.51 to
-1.83 mV, so the supply step alone turns the top fold from a miss in error into a collapse.

ss_cold_low_r has the lowest gain of the stress corners (1.71 to 1.91 V/V), because low
resistors under a fixed IBIAS give a small load drop. The skewed corners sit between the two,
and fs gives the largest fold 1 error (-2.35 mV at slice_pos 0).

The other misses are those of the locked corners. The slope rows miss at every corner, and the
errors of fold 1 miss because the bottom dummy's tail follows VIN. Both are on the open items,
the slope until the tracking bias cell is built, the fold 1 error until the dummy's tail is
replica biased.

Not run
-------

Only the crossing bench was run. Bandwidth, sigma and the bias bench were not run at the stress
corners. The emitted schematic netlist was not run at the stress corners; the tests run it once,
at sf and slice_pos 0, and hold only that every figure is printed. The slice is biased by a
plain mirror from an ideal 2 uA IBIAS, so its slopes follow the resistor corner. It will be run
again at these corners after the tracking bias cell lands.

Run
---

The build folder as it stood at commit 955a714 (build/benches, build/extracted and build/netlist) was copied
into a run folder, so that nothing under build/ was written, and the command of this change was
run on the copies on three cores. The eight runs took 2.9 to 3.2 s each and 10 s in all.

::

    python3 -m gerfold stress --bench /work/runs/stress/build/benches/crossing.sp \
        --netlist /work/runs/stress/build/extracted/fold_slice_oriented.spice \
        --logs /work/runs/stress/logs --out /work/runs/stress/stress.json

The bench's sha256 begins fcee87b8feef and the extracted netlist's cde22e16fd14. The command
exits with 1 when a figure misses or a crossing is not found, and with 2 when a run fails, a
log holds a line it cannot read or a figure is missing, or ngspice runs past the time-out (600 s
a run unless ``--timeout`` is given).
