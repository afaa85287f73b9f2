Ladder bench
============

The ladder bench (build/benches/ladder.sp, written by ``python3 -m gerfold emit``) holds the
references at slice_pos 0 and prints the error of every tap that the slice uses, against
REFLO + (t + 0.5) x 25 mV. signoff runs it only on request, because no locked row names it.

Extracted netlist
-----------------

The run was ``signoff sim signoff/fold_slice.toml ladder --corner tt`` on the extracted netlist
that ``make extract`` leaves in build/extracted/ (Magic's extraction with capacitance only, turned
by ``gerfold orient``), from the layout of the commit that added this table.

.. list-table::
   :header-rows: 1

   * - tap
     - error (mV)
   * - TM8
     - -8.9e-13
   * - TM7
     - -2.2e-12
   * - T0
     - -5.6e-12
   * - T1
     - -1.6e-11
   * - T8
     - -7.8e-11
   * - T9
     - -8.3e-11
   * - T16
     - -1.0e-10
   * - T17
     - -1.0e-10
   * - T24
     - -8.6e-11
   * - T25
     - -8.0e-11

Every half segment is one unit and every full segment two, and LVS matched every unit, so the
ladder is exact to numerical noise. Note that the extraction holds no wire resistance, so the
drop along the met3 and met4 wires that carry the ladder current to REFLO, REFHI and REFBOT is
not in these figures. That part is open in signoff/pending as gerfold:wire_resistance.

Schematic netlist
-----------------

The first run, on the schematic netlist with the combined sky130A model library included by hand
(ngspice 45, tt, 27 C, 1.5 V), gave errors between -3.3e-12 and -7.5e-10 mV at the same taps.
