Verilog-A model
===============

va/fold_slice.va is a behavioural model of fold_slice with the cell's own thirteen ports, for benches of the converter around the slice. Each differential output is an offset plus five saturating terms, one for the bottom dummy pair and one for each of the four pairs of its folder:

.. code-block:: text

   V(OUT_P) - V(OUT_N) = level + sum over k of amp_k tanh((VIN - REFLO - cen_k (REFHI - REFLO) / span) / wid_k)

Each term passes through its own first-order pole (tau_k) before the sum, and each output pin is a voltage source at the output common mode plus or minus half of the sum. The common mode is a quadratic in VIN - REFLO. The centres follow REFLO and scale with REFHI - REFLO, so the model follows the references as the ladder does. The interpolated output I has its own five terms, fitted like those of A and B.

We give every pair its own pole, not one pole for the whole output, because the bandwidth of the extracted slice differs from fold to fold. In the signoff run of 2962f7a on a clean clone, output A had 21.2 MHz at fold 1 and 9.0 MHz at fold 3 at tt, slice_pos 0 (the tap pole of each fold is different), so one pole per output cannot hold every crossing within 10 %. At a crossing the response is mostly that of its own pair, so each crossing keeps its own bandwidth.

The rest of the cell is static:

.. list-table::
   :header-rows: 1

   * - pins
     - model
   * - REFHI to REFLO
     - resistor r_ladder, the ladder current at the operating point
   * - REFLO to REFBOT
     - resistor r_extension, the extension and the bias string
   * - IBIAS to VSS
     - resistor r_ibias, the IBIAS voltage at 2 uA
   * - VDD to VSS
     - current i_vdd, the largest supply current over the sweep less the ladder and IBIAS

The model has no temperature, supply, mismatch or noise dependence. Each corner and slice position has its own model card, so a bench picks the card of the corner it simulates. The output pins are ideal sources, and the fit is made with the 50 fF load of signoff's benches on every output, so the poles hold for that load only. The transfer holds over the swept range (0.596 to 1.434 V above the slice's shift).

Using the model
---------------

OpenVAF compiles the source, and ngspice loads it before the circuit:

.. code-block:: text

   openvaf va/fold_slice.va -o fold_slice.osdi

   .include va/fold_slice_params.spice
   .control
   pre_osdi fold_slice.osdi
   .endc
   N1 VDD VSS VIN REFLO REFHI REFBOT IBIAS OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N fold_slice_tt_sp0

The cards are named fold_slice_CORNER_spPOSITION, for tt, ss_hot and ff_hot at slice positions 0 and 6.

Fit
---

``python3 -m gerfold model`` runs signoff's bandwidth bench (build/benches/bandwidth.sp) on the extracted netlist (build/extracted/fold_slice_oriented.spice) at each corner and slice position, with the signed slope measures of the crossing bench and the dc sweep written out. The sweep is the bench's own, from 0.59625 to 1.43375 V in 6.25 mV steps, and each bandwidth is taken 3 dB below the first point of an ac sweep from 100 kHz, with VIN at that crossing. The corners are tt and the two where the rows bind, ff_hot for the slope and ss_hot for the bandwidth (signoff's report).

- The terms of each output are fitted to the sweep by least squares, with the model's value at every measured crossing and its slope there weighted far above the curve. The fit is refused unless every crossing and slope comes out within a tenth of its tolerance.
- Each pole is then scaled by the miss of its crossing's bandwidth, computed from the sum of the terms' poles, until every crossing agrees within 0.01 %. The dummy term takes the pole of the first pair.
- The common mode is a least-squares quadratic over the sweep, and the static terms come from the operating point and the sweep.

The parameters go to build/model/fold_slice_params.spice, whose comment lines name the command, the commit and the sha256 of the extracted netlist. va/fold_slice_params.spice is the committed copy, written with ``--out va/fold_slice_params.spice`` after the design changes.

Comparison
----------

The same bench then runs on the compiled model, with the seeds of the slice's inner nets taken out, and both runs are measured by the same ngspice lines. A miss fails the command unless signoff/pending lists it under ``gerfold:model:`` with the item's name.

.. list-table::
   :header-rows: 1

   * - figure
     - held to the extracted slice
   * - every crossing
     - within 0.1 mV
   * - every slope
     - within 5 %
   * - each differential output
     - within 5 % of its swing, at 40 points spread evenly over the sweep
   * - each output's sense
     - the sign of the slope at all four crossings
   * - every bandwidth
     - within 10 %

CI runs the fit and the comparison at tt, both slice positions, and compares the committed parameters at tt in the same run (``--committed va/fold_slice_params.spice``), so a new extraction that the committed cards no longer follow fails CI.

The worst miss of each kind at the three corners:

.. include:: model_compare.rst

The figures are far inside the limits because each fold is close to a tanh of its own width. The largest output error is at the top end of the sweep, where the top pair leaves its tanh shape. The model takes about 0.05 s for the whole bench, against about 4 s for the extracted slice.
