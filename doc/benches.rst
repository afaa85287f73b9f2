Testbenches
===========

``python3 -m gerfold emit`` writes six plain ngspice decks into build/benches/, and signoff
runs them on the extracted netlist. In the slice's decks the references and VIN are stacked on a
source SHIFT of slice_pos x 25 mV, so one deck serves both slice positions of the specification.

.. list-table::
   :header-rows: 1

   * - deck
     - analysis
     - figures
   * - crossing.sp
     - dc sweep of VIN in 6.25 mV steps, one step beyond the outermost search windows
     - zc_<out><fold>_mv, slope_<out><fold> and its signed value, idd_ua
   * - bandwidth.sp
     - dc operating point at each crossing found (or at its ideal input), then .ac
     - bw_<out><fold>_mhz
   * - ladder.sp
     - operating point at slice_pos 0
     - the error of every used tap
   * - startup.sp
     - transient supply ramp
     - bias_settle_us, startup_idd_ua
   * - bias_loop.sp
     - operating point and .ac of the bias cell's loop
     - bias_pm_deg, bias_loop_db, bias_unity_khz
   * - converter.sp
     - dc sweep of VIN over seven slices at slice_pos 0 to 6 (doc/converter.rst)
     - t_m<level>, inl_lsb, dnl_lsb

Each crossing is searched within 100 mV of its ideal input. A search that finds nothing prints a
line saying so, the figure is missing and its row fails, and the slope and bandwidth are then
taken at the ideal input. These searches are listed as may_fail in signoff/fold_slice.toml, so a
missing crossing fails its row and does not void the run.

Every output pin carries 50 fF to VSS.

Sweep step and accuracy
-----------------------

The crossing bench sweeps VIN in 6.25 mV steps, a quarter of the tap step, starting one step
below the lowest window. Every window edge (ideal input plus or minus 100 mV) is then a sweep
point, which matters because ngspice's meas only looks at points between from and to, so an edge
between two points would narrow the search. ``benches.sweep`` refuses a design whose window edges
fall off the grid. A crossing is found by linear interpolation between two points and the slope
is taken from ngspice's deriv with a fourth-degree fit (dpolydegree 4).

The ladder deck sets reltol to 1e-4. With ngspice's default of 1e-3 a converged output near
1 V may be off by up to 1 mV, which moved a crossing of the behavioural stand-in in
tests/test_benches.py by 60 uV at this step. With 1e-4 the stand-in's crossing agrees with the hand
interpolation to within 2 uV, and the test holds it there. The crossing and bandwidth decks set
1e-6, for the reason given under Run time.

We compared the 6.25 mV step with a 1.25 mV step, both with reltol 1e-4, in
``signoff sim signoff/fold_slice.toml crossing --corner tt --schematic --samples 0`` at both slice
positions, on the hand-sized design. The 12 crossings moved by at most 33 uV (a1 at slice_pos 0,
where the curve is most lopsided) and the three slopes compared by at most 0.17 %.

Run time
--------

One crossing run on the extracted netlist of the sized slice takes 2.6 to 3.1 s on one idle core,
against 3.4 to 10.6 s before the seeded sweep below. Of the 2.7 s at tt, 0.9 s is spent reading
the deck and the models, 0.3 s in the reset that passes the seeds, and the rest in the sweep and
the measures.

signoff's ``.spiceinit`` sets ``ngbehavior=hsa``. In that mode ngspice solves every point of a dc
sweep as a new operating point, from the junction guesses of the devices and not from the point
before. Without a guess, the direct solve failed at 7 to 44 points a run, most of them above about
1.28 V at the input, where the pair devices on the VIN side approach triode. Each failure costs
the 100 iterations of the direct attempt and then 150 to 270 of dynamic gmin stepping, so these
points took most of a run.

The crossing and bandwidth decks therefore start each solve from a node set on the six output
pins:

- the deck solves the operating point at its own corner, slice position and mismatch sample, from
  a first guess of the supply voltage on every output pin;
- each output pair's common mode is given back to the node sets of both of its pins with
  ``alterparam``, and ``reset`` applies them;
- the sweep then runs with those node sets, and no point falls back to gmin stepping.

The values follow the design and the corner because the deck solves them in the same run. With
the plain mirror, node sets on its two bias nodes alone (IBIAS and the PMOS reference gate)
helped at tt but made ss_hot at slice_pos 0 70 % slower, so they were left free. The output pins
are ports of the cell, so the same lines serve the schematic, the extracted netlist and a layout
fault.

The tracking bias cell changed that. Its loop, started cold at each point, sent every sweep
point of the extracted slice through gmin stepping (39 s a run against 4 s at tt, slice_pos 0),
and with NBIAS and PBIAS seeded some mismatch samples at slice_pos 6 still did (36 s against
3 s). The decks therefore seed six nodes of the cell in the same way: NBIAS, PBIAS and the
cell's inner nets PD, X, TAIL and MIR, named as in the schematic (xdut.xbias.pd), which signoff
renames on the extracted netlist. The figures did not move (``signoff sim`` of the crossing
bench at tt, 82 runs, before and after).

A node set changes where Newton starts, and at reltol 1e-4 the converged outputs then moved by up
to 27 uV at a crossing and 0.14 % in a slope against the unseeded deck, inside the tolerance but
outside what the figures need. At reltol 1e-6 the seeded deck gives the unseeded deck's figures,
and the same unseeded deck at reltol 1e-6 gives them too, so the figures of the old deck were
already converged to that level. The tighter tolerance costs about 10 % more iterations.

The old and new decks (commit 00399e6 and this change) were run one after the other on one idle
core of this machine, each with signoff's ``.spiceinit`` and the model lines and netlist that
``signoff sim signoff/fold_slice.toml crossing --samples 0`` wrote, and three mismatch samples of
the typical corner from the same command with ``--samples 300``. Crossings are printed to 0.1 uV
and slopes to seven digits.

.. list-table::
   :header-rows: 1

   * - run
     - crossing bench, before (s)
     - after (s)
     - gmin steppings before
     - largest change of a crossing
     - largest change of a slope
   * - tt, slice_pos 0
     - 8.0
     - 3.0
     - 25
     - none
     - none
   * - tt, slice_pos 6
     - 10.0
     - 2.8
     - 39
     - none
     - none
   * - ss_cold, slice_pos 0
     - 6.4
     - 2.7
     - 20
     - none
     - none
   * - ss_cold, slice_pos 6
     - 10.6
     - 2.8
     - 44
     - none
     - none
   * - ss_hot, slice_pos 0
     - 3.4
     - 2.9
     - 7
     - none
     - none
   * - ss_hot, slice_pos 6
     - 4.6
     - 3.1
     - 16
     - none
     - none
   * - ff_cold, slice_pos 0
     - 9.0
     - 2.7
     - 31
     - none
     - none
   * - ff_cold, slice_pos 6
     - 7.4
     - 2.7
     - 31
     - none
     - none
   * - ff_hot, slice_pos 0
     - 3.5
     - 2.7
     - 8
     - none
     - none
   * - ff_hot, slice_pos 6
     - 5.4
     - 2.6
     - 22
     - none
     - none
   * - tt, slice_pos 0, samples 1 to 3
     - 7.5 to 8.1
     - 2.8 to 3.0
     - 24 to 28
     - none
     - none

No seeded run fell back to gmin stepping. The supply current moved by less than 1 pA. Over the
ten runs the crossing bench went from 92 s to 37 s (2.5 times faster). The bandwidth bench, which
runs the same sweep before its ac analyses, went from 87 s to 43 s over its ten runs, with every
bandwidth within 0.00003 % and every crossing unchanged.

Two earlier changes still hold:

- Magic lists the two diffusions of a finger in the order it meets them, so half of the fingers
  that share a diffusion are extracted with drain and source exchanged. The devices are
  symmetric and the circuit is the same, but ngspice in the HSPICE mode took about five times
  longer on the dc sweep. ``make extract`` therefore runs ``signoff extract`` and then
  ``python3 -m gerfold orient``, which turns each such finger back to the schematic's drain and
  source, exchanging its ad and as, pd and ps. signoff/fold_slice.toml names the result as the
  cell's extracted netlist, and signoff checks it against the schematic. Nothing else in Magic's
  netlist is changed.
- The decks use the KLU solver, about 1.6 times faster than SPARSE on this netlist.
