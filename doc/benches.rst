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
     - dc sweep of VIN in 1 mV steps, 20 mV beyond the outermost search windows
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

Sweep step
----------

The crossing bench first swept in 0.25 mV steps. A crossing is found by linear interpolation
between two points of the sweep, and the curve is close to a straight line within a millivolt of
its zero, so we widened the step to 1 mV. We compared both steps with
``signoff sim signoff/fold_slice.toml crossing --corner tt --schematic --samples 0 --at slice_pos=6``
on the hand-sized design. No crossing moved by more than 0.1 uV, and the slopes changed in the
fourth digit. One run took 17.5 s at 0.25 mV and 5.0 s at 1 mV, measured around the whole
command. The mismatch rows alone need 400 runs of this deck (40 samples at five corners and two
slice positions), so the wider step matters for the length of CI.
