Ladder bench
============

The ladder bench (build/benches/ladder.sp, written by ``python3 -m gerfold emit``) holds the
references at slice_pos 0 and prints the error of every tap that the slice uses, against
REFLO + (t + 0.5) x 25 mV.

So far it has been run on the schematic netlist only, because the layout is not built yet. The
run was ngspice 45 at tt, 27 C, 1.5 V, with the combined sky130A model library included by hand
and the hand-sized design file of the first commit of the benches.

.. list-table::
   :header-rows: 1

   * - tap
     - error (mV)
   * - TM8
     - -3.3e-12
   * - TM7
     - -7.8e-12
   * - T0
     - -4.1e-11
   * - T1
     - -1.2e-10
   * - T8
     - -5.6e-10
   * - T9
     - -6.0e-10
   * - T16
     - -7.5e-10
   * - T17
     - -7.5e-10
   * - T24
     - -5.4e-10
   * - T25
     - -4.8e-10

Because every half segment is one unit and every full segment two, the schematic ladder is exact
to numerical noise. The figure that matters is the one on the extracted netlist, which still has
to be run.
