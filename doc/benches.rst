Testbenches
===========

``python3 -m gerfold emit`` writes three plain ngspice decks into build/benches/, and signoff
runs them on the extracted netlist. The references and VIN are stacked on a source SHIFT of
slice_pos x 25 mV, so one deck serves both slice positions of the specification.

.. list-table::
   :header-rows: 1

   * - deck
     - analysis
     - figures
   * - crossing.sp
   * - dc sweep of VIN in 6.25 mV steps, one step beyond the outermost search windows
     - zc_<out><fold>_mv, slope_<out><fold> and its signed value, idd_ua
   * - bandwidth.sp
     - dc operating point at each crossing found (or at its ideal input), then .ac
     - bw_<out><fold>_mhz
   * - ladder.sp
     - operating point at slice_pos 0
     - the error of every used tap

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

The decks set reltol to 1e-4. With ngspice's default of 1e-3 a converged output near 1 V may be
off by up to 1 mV, which moved a crossing of the behavioural stand-in in tests/test_benches.py by
60 uV at this step. With 1e-4 the stand-in's crossing agrees with the hand interpolation to
within 2 uV, and the test holds it there.

We compared the 6.25 mV step with a 1.25 mV step, both with reltol 1e-4, in
``signoff sim signoff/fold_slice.toml crossing --corner tt --schematic --samples 0`` at both slice
positions, on the hand-sized design. The 12 crossings moved by at most 33 uV (a1 at slice_pos 0,
where the curve is most lopsided) and the three slopes compared by at most 0.17 %.

Run time
--------

One crossing run on the extracted netlist takes 7 s at slice_pos 0 and 9 s at slice_pos 6 with
these settings, measured around ``signoff sim ... --samples 0`` at tt. The same run took 245 s
before the changes below, and the 400 mismatch runs would not have fitted in CI.

- Magic lists the two diffusions of a finger in the order it meets them, so half of the fingers
  that share a diffusion are extracted with drain and source exchanged. The devices are
  symmetric and the circuit is the same, but ngspice (in the HSPICE compatibility mode that
  signoff sets) took about five times longer on the dc sweep. ``make extract`` therefore runs
  ``signoff extract`` and then ``python3 -m gerfold orient``, which turns each such finger back
  to the schematic's drain and source, exchanging its ad and as, pd and ps. signoff/fold_slice.toml
  names the result as the cell's extracted netlist, and signoff checks it against the schematic.
  Nothing else in Magic's netlist is changed.
- The step went from 0.25 mV to 6.25 mV.
- The decks use the KLU solver, about 1.6 times faster than SPARSE on this netlist.

Above about 1.28 V at the input, the pair devices on the VIN side are pushed towards the triode
region (at the top of the slice_pos 6 sweep the drain-source voltage of MI4 is 44 mV), and
ngspice falls back to gmin stepping at most points there. This region costs about half of
the time of a run. It belongs to the top end of the converter range, which is open under
gerfold:top_correction.
