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

To check the assembly, the same deck was run by hand at two locked corners at slice_pos 0, on
the slice of commit 955a714.
At ss_hot it gave -2.279, -2.125, -1.945 and -1.576 mV at a1, i1, b1 and a4, and at ff_hot
slopes of 1.45 to 1.65 V/V. The open items record -2.28, -2.13, -1.95 and -1.58 mV and 1.45 to
1.66 V/V from signoff on the same slice.

Results
-------

The slice with the tracking bias cell was run at commit 6de110c. Every run finished without an
ngspice error, every line of its log was read, and all twelve crossings were found at every
corner and position. The table gives the worst figure of each row family, the one nearest to or
furthest past its limit, and the number of its figures past the limit. The limits are -1 to
1 mV for an error, 3.0 V/V at least for a slope and 200 uA at most for the supply.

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
     - a1, -2.99
     - 3
     - i1, 1.69
     - 12
     - 113.9
   * - ss_cold_low_r
     - 6
     - a1, -1.26
     - 3
     - i1, 1.77
     - 12
     - 114.0
   * - ff_hot_high_r
     - 0
     - a1, -1.73
     - 6
     - i1, 1.43
     - 12
     - 81.5
   * - ff_hot_high_r
     - 6
     - i4, -2.91
     - 6
     - b4, 0.57
     - 12
     - 81.9
   * - sf
     - 0
     - a1, -1.65
     - 3
     - i1, 1.66
     - 12
     - 95.6
   * - sf
     - 6
     - i1, -1.21
     - 3
     - i1, 1.70
     - 12
     - 95.9
   * - fs
     - 0
     - a1, -2.54
     - 3
     - i1, 1.62
     - 12
     - 95.3
   * - fs
     - 6
     - a1, -1.30
     - 3
     - i1, 1.69
     - 12
     - 95.8

The errors of folds 2 and 3 stay inside -0.62 to 0.54 mV at every point. The supply current
follows the resistors as the bias cell intends: 81.5 uA with high resistors at 85 C and
114 uA with low resistors at 0 C, against 109 to 111 uA at every stress corner with the plain
mirror of the earlier run.

Where the slice stops working
-----------------------------

The slice stops working at ff_hot_high_r, slice_pos 6, in its top fold. There the slopes fall
to 0.83 V/V at a4, 0.70 V/V at i4 and 0.57 V/V at b4, against 1.43 to 1.59 V/V in the top fold
at slice_pos 0 of the same corner, and the top errors grow to -1.58 mV at a4, -1.77 mV at b4
and -2.91 mV at i4. The crossings are still found. This is finding 13 of the design review.
The tracking bias holds I R_L, so the load drop does not grow with the high resistors, but the
75 mV taken from the supply still comes off the top pair's drain voltage, and the sizer holds
that headroom at the locked corners only, at 1.5 V. The case is listed in signoff/pending
(gerfold:stress:ff_hot_high_r).

The other misses are those of the locked corners: the errors of fold 1 (the bottom dummy's tail,
doc/dummy_tail.rst), the slopes at every corner, and the top errors at the hot corners
(doc/top_end.rst). They are listed as gerfold:stress:corners beside their locked rows.

Before the bias cell
--------------------

The first run of the command, on the plain mirror at commit 955a714, found the same collapse at
ff_hot_high_r, slice_pos 6 (top slopes 0.72 to 1.09 V/V, i4 at -3.06 mV), a fold-1 error of
-2.35 mV at fs, and every supply current near 110 uA. A hand run of that corner at 1.5 V gave top
slopes of 1.92 to 2.05 V/V, so the 75 mV supply step alone turns the top fold from a miss in
error into a collapse.

Not run
-------

Only the crossing bench was run. Bandwidth, sigma and the bias benches were not run at the
stress corners. The emitted schematic netlist was not run at the stress corners; the tests run
it once, at sf and slice_pos 0, and hold only that every figure is printed.

Run
---

The bench and the extracted netlist of commit 6de110c (make emit layout extract) were copied
into a run folder, so that nothing under build/ was written, and the command was run on the
copies on three cores. The eight runs took 54 s in all.

::

    python3 -m gerfold stress --bench RUN/crossing.sp \
        --netlist RUN/fold_slice_oriented.spice --logs RUN/logs --out RUN/stress.json

The bench's sha256 begins cbaaabf84c58 and the extracted netlist's af6092cd6f9f. The command
exits with 1 when a figure misses or a crossing is not found, and with 2 when a run fails, a
log holds a line it cannot read or a figure is missing, or ngspice runs past the time-out (600 s
a run unless ``--timeout`` is given). ngspice's notes that gmin or source stepping failed are
read as notes; a solve that fails after them leaves an error line, which fails the run.
