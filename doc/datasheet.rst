.. Written by python3 -m gerfold datasheet from signoff's report and the design file.

fold_slice datasheet
====================

fold_slice is the fine front end of the folding and interpolating converter on sky130A, at a 1.5 V supply. Two 4-times folders (A and B) of cross-coupled nfet_01v8_lvt pairs with res_high_po_0p69 loads fold the input against the reference ladder. A resistive interpolator gives a third output (I) between them, and a tracking bias cell sets every tail current.

The figures are from a run of signoff 1.6c with the verdict OPEN, and this datasheet was written from its report at commit d737e09. Of the 50 rows of the locked specification that gate the block, 9 are met and 41 pending. The Run section at the end names the files.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - pin
     - direction
     - use
   * - VDD
     - inout
     - power
   * - VSS
     - inout
     - ground
   * - VIN
     - input
     - analog
   * - REFLO
     - input
     - analog
   * - REFHI
     - input
     - analog
   * - REFBOT
     - input
     - analog
   * - IBIAS
     - input
     - analog
   * - OUTA_P
     - output
     - analog
   * - OUTA_N
     - output
     - analog
   * - OUTI_P
     - output
     - analog
   * - OUTI_N
     - output
     - analog
   * - OUTB_P
     - output
     - analog
   * - OUTB_N
     - output
     - analog

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - quantity
     - value
   * - supply VDD
     - 1.5 V
   * - REFLO
     - 0.69 V
   * - REFHI
     - 1.49 V
   * - REFBOT, the bottom of the ladder extension
     - 0.49 V
   * - ladder
     - 32 segments of 25 mV from REFLO to REFHI, and 8 below REFLO
   * - bias current into IBIAS
     - 2 uA
   * - input VIN
     - REFLO to REFHI

Every simulated row is held at every corner below and at slice positions 0 and 6. A slice position shifts every reference up by that many ladder segments.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - temperature
     - supply
     - resistors and capacitors
   * - tt
     - tt
     - 27 C
     - 1.5 V
     - typical
   * - ss_cold
     - ss
     - 0 C
     - 1.5 V
     - high
   * - ss_hot
     - ss
     - 85 C
     - 1.5 V
     - high
   * - ff_cold
     - ff
     - 0 C
     - 1.5 V
     - low
   * - ff_hot
     - ff
     - 85 C
     - 1.5 V
     - low

Block
-----

Folder A takes taps 0, 8, 16, 24 of the ladder and folder B taps 1, 9, 17, 25, and each has a dummy pair 8 taps below its first. Each load is 13 res_high_po_0p69 units of 4.58 um (34.876 kOhm at tt), and each resistor of the interpolator ring is 15 units (40.2415 kOhm). The tail current is 8.059 uA at tt, and the bleed current is 1 times the tail current.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - fingers
   * - input pair
     - nfet_01v8_lvt
     - 49.8
     - 0.97
     - 10
   * - tail
     - nfet_01v8
     - 19.92
     - 6.54
     - 4
   * - bleed
     - pfet_01v8
     - 46.2
     - 3.88
     - 4

Specification
-------------

Each row gives the worst figure over the corners and slice positions, where it was found, and its margin, which is negative past the limit. Every figure was simulated on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 8 6 14 8 10

   * - row
     - description
     - limit
     - worst
     - unit
     - at
     - margin
     - state
   * - error_a1
     - systematic zero-crossing error, output A, fold 1
     - -1 to 1
     - -2.205
     - mV
     - ss_cold slice_pos=0
     - -1.205
     - pending
   * - error_a2
     - systematic zero-crossing error, output A, fold 2
     - -1 to 1
     - 0.5488
     - mV
     - ss_cold slice_pos=0
     - 0.4512
     - met
   * - error_a3
     - systematic zero-crossing error, output A, fold 3
     - -1 to 1
     - -0.623
     - mV
     - ss_hot slice_pos=0
     - 0.377
     - met
   * - error_a4
     - systematic zero-crossing error, output A, fold 4
     - -1 to 1
     - -1.579
     - mV
     - ff_hot slice_pos=0
     - -0.579
     - pending
   * - error_i1
     - systematic zero-crossing error, output I, fold 1
     - -1 to 1
     - -2.048
     - mV
     - ss_hot slice_pos=0
     - -1.048
     - pending
   * - error_i2
     - systematic zero-crossing error, output I, fold 2
     - -1 to 1
     - 0.5663
     - mV
     - ss_cold slice_pos=0
     - 0.4337
     - met
   * - error_i3
     - systematic zero-crossing error, output I, fold 3
     - -1 to 1
     - -0.627
     - mV
     - ss_hot slice_pos=0
     - 0.373
     - met
   * - error_i4
     - systematic zero-crossing error, output I, fold 4
     - -1 to 1
     - -1.804
     - mV
     - ff_hot slice_pos=6
     - -0.804
     - pending
   * - error_b1
     - systematic zero-crossing error, output B, fold 1
     - -1 to 1
     - -1.894
     - mV
     - ss_hot slice_pos=0
     - -0.8939
     - pending
   * - error_b2
     - systematic zero-crossing error, output B, fold 2
     - -1 to 1
     - 0.5443
     - mV
     - ss_cold slice_pos=0
     - 0.4557
     - met
   * - error_b3
     - systematic zero-crossing error, output B, fold 3
     - -1 to 1
     - -0.615
     - mV
     - ss_hot slice_pos=0
     - 0.385
     - met
   * - error_b4
     - systematic zero-crossing error, output B, fold 4
     - -1 to 1
     - -1.569
     - mV
     - ff_hot slice_pos=0
     - -0.569
     - pending
   * - sigma_a1
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output A, fold 1
     - at most 1.2
     - 2.013
     - mV
     - ss_hot slice_pos=0
     - -0.8129
     - pending
   * - sigma_a2
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output A, fold 2
     - at most 1.2
     - 1.899
     - mV
     - ss_hot slice_pos=0
     - -0.699
     - pending
   * - sigma_a3
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output A, fold 3
     - at most 1.2
     - 1.982
     - mV
     - ss_hot slice_pos=0
     - -0.7818
     - pending
   * - sigma_a4
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output A, fold 4
     - at most 1.2
     - 2.024
     - mV
     - ss_hot slice_pos=0
     - -0.8244
     - pending
   * - sigma_i1
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output I, fold 1
     - at most 1.2
     - 1.476
     - mV
     - ss_hot slice_pos=0
     - -0.2756
     - pending
   * - sigma_i2
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output I, fold 2
     - at most 1.2
     - 1.189
     - mV
     - ss_hot slice_pos=0
     - 0.01073
     - met, see the note below
   * - sigma_i3
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output I, fold 3
     - at most 1.2
     - 1.67
     - mV
     - ss_hot slice_pos=0
     - -0.4704
     - pending
   * - sigma_i4
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output I, fold 4
     - at most 1.2
     - 1.575
     - mV
     - ss_hot slice_pos=0
     - -0.3752
     - pending
   * - sigma_b1
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output B, fold 1
     - at most 1.2
     - 1.975
     - mV
     - ss_hot slice_pos=0
     - -0.7745
     - pending
   * - sigma_b2
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output B, fold 2
     - at most 1.2
     - 1.805
     - mV
     - ss_hot slice_pos=0
     - -0.6053
     - pending
   * - sigma_b3
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output B, fold 3
     - at most 1.2
     - 2.404
     - mV
     - ss_hot slice_pos=0
     - -1.204
     - pending
   * - sigma_b4
     - zero-crossing offset sigma over 40 fixed-seed mismatch samples, output B, fold 4
     - at most 1.2
     - 2.192
     - mV
     - ss_hot slice_pos=0
     - -0.9918
     - pending
   * - slope_a1
     - magnitude of the differential slope at the crossing, output A, fold 1
     - at least 3
     - 1.413
     - V/V
     - ff_hot slice_pos=0
     - -1.587
     - pending
   * - slope_a2
     - magnitude of the differential slope at the crossing, output A, fold 2
     - at least 3
     - 1.471
     - V/V
     - ff_hot slice_pos=0
     - -1.529
     - pending
   * - slope_a3
     - magnitude of the differential slope at the crossing, output A, fold 3
     - at least 3
     - 1.493
     - V/V
     - ff_hot slice_pos=0
     - -1.507
     - pending
   * - slope_a4
     - magnitude of the differential slope at the crossing, output A, fold 4
     - at least 3
     - 1.524
     - V/V
     - ff_hot slice_pos=6
     - -1.476
     - pending
   * - slope_i1
     - magnitude of the differential slope at the crossing, output I, fold 1
     - at least 3
     - 1.389
     - V/V
     - ff_hot slice_pos=0
     - -1.611
     - pending
   * - slope_i2
     - magnitude of the differential slope at the crossing, output I, fold 2
     - at least 3
     - 1.442
     - V/V
     - ff_hot slice_pos=0
     - -1.558
     - pending
   * - slope_i3
     - magnitude of the differential slope at the crossing, output I, fold 3
     - at least 3
     - 1.463
     - V/V
     - ff_hot slice_pos=0
     - -1.537
     - pending
   * - slope_i4
     - magnitude of the differential slope at the crossing, output I, fold 4
     - at least 3
     - 1.465
     - V/V
     - ff_hot slice_pos=6
     - -1.535
     - pending
   * - slope_b1
     - magnitude of the differential slope at the crossing, output B, fold 1
     - at least 3
     - 1.424
     - V/V
     - ff_hot slice_pos=0
     - -1.576
     - pending
   * - slope_b2
     - magnitude of the differential slope at the crossing, output B, fold 2
     - at least 3
     - 1.475
     - V/V
     - ff_hot slice_pos=0
     - -1.525
     - pending
   * - slope_b3
     - magnitude of the differential slope at the crossing, output B, fold 3
     - at least 3
     - 1.496
     - V/V
     - ff_hot slice_pos=0
     - -1.504
     - pending
   * - slope_b4
     - magnitude of the differential slope at the crossing, output B, fold 4
     - at least 3
     - 1.454
     - V/V
     - ff_hot slice_pos=6
     - -1.546
     - pending
   * - bandwidth_a1
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output A, fold 1
     - at least 30
     - 17.46
     - MHz
     - ss_hot slice_pos=6
     - -12.54
     - pending
   * - bandwidth_a2
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output A, fold 2
     - at least 30
     - 10.73
     - MHz
     - ss_hot slice_pos=6
     - -19.27
     - pending
   * - bandwidth_a3
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output A, fold 3
     - at least 30
     - 7.617
     - MHz
     - ss_hot slice_pos=0
     - -22.38
     - pending
   * - bandwidth_a4
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output A, fold 4
     - at least 30
     - 7.753
     - MHz
     - ss_hot slice_pos=6
     - -22.25
     - pending
   * - bandwidth_i1
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output I, fold 1
     - at least 30
     - 17.08
     - MHz
     - ss_hot slice_pos=6
     - -12.92
     - pending
   * - bandwidth_i2
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output I, fold 2
     - at least 30
     - 10.09
     - MHz
     - ss_hot slice_pos=6
     - -19.91
     - pending
   * - bandwidth_i3
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output I, fold 3
     - at least 30
     - 7.46
     - MHz
     - ss_hot slice_pos=0
     - -22.54
     - pending
   * - bandwidth_i4
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output I, fold 4
     - at least 30
     - 7.856
     - MHz
     - ss_hot slice_pos=6
     - -22.14
     - pending
   * - bandwidth_b1
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output B, fold 1
     - at least 30
     - 17.61
     - MHz
     - ss_hot slice_pos=6
     - -12.39
     - pending
   * - bandwidth_b2
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output B, fold 2
     - at least 30
     - 9.788
     - MHz
     - ss_hot slice_pos=6
     - -20.21
     - pending
   * - bandwidth_b3
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output B, fold 3
     - at least 30
     - 7.448
     - MHz
     - ss_hot slice_pos=0
     - -22.55
     - pending
   * - bandwidth_b4
     - -3 dB bandwidth at the crossing bias with 50 fF on each output pin, output B, fold 4
     - at least 30
     - 8.119
     - MHz
     - ss_hot slice_pos=6
     - -21.88
     - pending
   * - supply_current
     - largest total current drawn from VDD, REFHI and IBIAS over the input sweep
     - at most 200
     - 110.9
     - uA
     - ff_cold slice_pos=6
     - 89.11
     - met
   * - area
     - bounding box of the laid-out slice (0.015 mm2)
     - at most 15000
     - 14380
     - um2
     - the bounding box of fold_slice
     - 620.4
     - met
   * - converter_inl
     - largest INL magnitude of a behavioural 6-bit converter built from the extracted crossings
     - at most 0.5
     - 1.208
     - LSB
     - ff_hot
     - -0.7085
     - stretch, missed
   * - converter_dnl
     - largest DNL magnitude of a behavioural 6-bit converter built from the extracted crossings
     - at most 0.5
     - 0.782
     - LSB
     - ff_hot
     - -0.282
     - stretch, missed
   * - comparator_offset
     - input offset sigma of the clocked comparator at its own input
     - at most 1.25
     - -
     - mV
     - -
     - -
     - stretch, not measured

The reasons of the open rows, from the pending list:

- ``fold_slice:spec:error_a1`` (error_a1): the bottom dummy's tail follows VIN (design review finding 15) and the bottom tails sit near VDSAT at slice_pos 0: -2.20 mV at ss_cold slice_pos 0, -1.19 mV at best over the corners and both positions; gerfold size predicts -2.50 mV; a replica-biased dummy tail brought fold 1 to -0.43 to +0.65 mV in a schematic study (doc/dummy_tail.rst) but gives the offset current a reference path of its own, about 1.6 mV more sigma on every crossing (Design review of the slice plan, finding 30), so it is not built (gerfold:dummy_tail)
- ``fold_slice:spec:error_a4`` (error_a4): top fold: -1.58 mV at ff_hot slice_pos 0, inside the limit at 6 of 10 corner and position pairs; the study of the top correction (doc/top_end.rst, four attempts) found a reference device of pair 4 made 2 % wider than its input device meets the row at all ten on the schematic (-0.67 mV at worst), but the folder draws each pair row as one multi-finger device with equal fingers, so it is not built (gerfold:top_correction)
- ``fold_slice:spec:error_i1`` (error_i1): as error_a1: -2.05 mV at ss_hot slice_pos 0, -1.20 mV at best
- ``fold_slice:spec:error_i4`` (error_i4): as error_a4: -1.80 mV at ff_hot slice_pos 6, inside the limit at 6 of 10
- ``fold_slice:spec:error_b1`` (error_b1): as error_a1: -1.89 mV at ss_hot slice_pos 0, -1.16 mV at best
- ``fold_slice:spec:error_b4`` (error_b4): as error_a4: -1.57 mV at ff_hot slice_pos 0, inside the limit at 6 of 10
- ``fold_slice:spec:sigma_a*`` (sigma_a1, sigma_a2, sigma_a3, sigma_a4): sized inside the area row less 600 um2 kept for the parts to come: 1.70 to 2.02 mV over 40 samples against 1.2 mV (the sensitivity run of gerfold check gives up to 1.84 mV); the best sizing the search found while the met rows held gives 1.77 mV, so this topology does not reach the row inside the area row (issue 18 makes room by a denser layout)
- ``fold_slice:spec:sigma_i1`` (sigma_i1): met on the sized slice by its 40-sample draw (1.03 to 1.16 mV) while the sensitivity run gave 1.34 mV at ss_hot; with the tracking bias cell the slice and its draw changed, and the row now reads 1.29 to 1.48 mV over 40 samples, against 1.17 to 1.34 mV from the sensitivity run (gerfold check); the budget predicts 1.34 mV and the search's best is about 1.25 mV, so no sizing inside the area row holds it (gerfold:sizer_sigma_i1, issue 18)
- ``fold_slice:spec:sigma_i3`` (sigma_i3): as sigma_a*: 1.55 to 1.67 mV over 40 samples
- ``fold_slice:spec:sigma_i4`` (sigma_i4): as sigma_a*: 1.47 to 1.58 mV over 40 samples
- ``fold_slice:spec:sigma_b*`` (sigma_b1, sigma_b2, sigma_b3, sigma_b4): as sigma_a*: 1.60 to 2.40 mV over 40 samples
- ``fold_slice:spec:slope_*`` (slope_a1, slope_a2, slope_a3, slope_a4, slope_i1, slope_i2, slope_i3, slope_i4, slope_b1, slope_b2, slope_b3, slope_b4): the tracking bias now holds I R_L over the corners, so the slope follows g alone: 1.39 V/V at ff_hot slice_pos 0 to 1.96 V/V at the cold corners (gerfold size predicts the same within 2 %); the search traded slope for bandwidth at this sizing, and its best slope is 1.68 V/V; the gain-bandwidth study is issue 12
- ``fold_slice:spec:bandwidth_*`` (bandwidth_a1, bandwidth_a2, bandwidth_a3, bandwidth_a4, bandwidth_i1, bandwidth_i2, bandwidth_i3, bandwidth_i4, bandwidth_b1, bandwidth_b2, bandwidth_b3, bandwidth_b4): 7.4 to 26.2 MHz against 30 MHz; the ladder limits the middle folds: each used tap is loaded, and kicked from VIN, by the reference devices on every tap below the input (doc/budget.rst); no decoupling is built (gerfold:tap_decoupling), and the best sizing the search found reaches 15.1 MHz at ss_hot
- comparator_offset, not measured: there is no [[bench]] named comparator yet

Notes on met rows, from the pending list:

- ``gerfold:sizer_sigma_i2`` (sigma_i2): sigma_i2 is met by the draw of signoff's fixed seeds 1 to 40 (1.189 mV at ss_hot slice_pos 0, 0.9 % inside the limit); the design file predicts 1.45 mV there and gerfold size names the row among its misses, so the row holds for this draw and not with margin

Plots
-----

.. figure:: datasheet/transfer.png
   :width: 100%

   The three differential outputs of the extracted slice over the input sweep, at tt and slice_pos 0. The ticks on the zero line mark the ideal crossings.

.. figure:: datasheet/error.png
   :width: 100%

   The systematic zero-crossing error of every crossing at every corner and slice position, against its limits.

.. figure:: datasheet/slope.png
   :width: 100%

   The slope of every crossing at every corner and slice position, against its least value.

.. figure:: datasheet/bandwidth.png
   :width: 100%

   The bandwidth of every crossing at every corner and slice position, against its least value.

.. figure:: datasheet/sigma.png
   :width: 100%

   The offset sigma of every crossing over 40 samples at every corner and slice position, against its largest value.

INL budget
----------

The sizer's INL budget refers every term to the converter's input (Sizer, INL budget). It is a prediction of the design file, which gerfold check holds to ngspice on the emitted netlist, and no signoff row holds it.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - term
     - value
   * - ladder allowance
     - 0.4 mV
   * - folder term, the largest error plus 3 sigma
     - 7.953 mV
   * - sum before the comparator
     - 8.353 mV
   * - limit, half an LSB
     - 6.25 mV
   * - left for the comparator, at its own input
     - -2.921 mV
   * - least slope, which refers the comparator to the input
     - 1.389 V/V
   * - sum within the limit
     - no

The sum is open (``gerfold:inl``): the slice's INL sum at 3 sigma is 8.35 mV before the comparator against half an LSB, 6.25 mV (ladder allowance 0.4 mV, folder 7.95 mV, set by error_a1 and sigma); gerfold size refuses it and --compromise writes it with inl among its misses

Bias cell
---------

The bias cell holds the 8 ladder segments from REFBOT to REFLO across a string of 37 units, so that every tail current times the load stays the same over the corners. Its rows are our own, beside the locked specification.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 8 6 14 8 10

   * - row
     - description
     - limit
     - worst
     - unit
     - at
     - margin
     - state
   * - bias_settle
     - supply current within 1 % of its final value, after the end of the last ramp
     - at most 10
     - 1.665
     - us
     - ss_cold order=0 slice_pos=0
     - 8.335
     - met
   * - bias_phase_margin
     - phase margin of the bias cell's loop, broken between AMP and NBIAS
     - at least 60
     - 82.43
     - deg
     - ss_cold slice_pos=6
     - 22.43
     - met

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - fingers
   * - bias.nsink
     - nfet_01v8
     - 4.98
     - 6.54
     - 1
   * - bias.pref
     - pfet_01v8
     - 11.55
     - 3.88
     - 1
   * - bias.amp_in
     - nfet_01v8_lvt
     - 10
     - 1
     - 1
   * - bias.amp_load
     - pfet_01v8
     - 10
     - 0.6
     - 1
   * - bias.amp_tail
     - nfet_01v8
     - 2
     - 2
     - 1
   * - bias.amp_ref
     - nfet_01v8
     - 4
     - 2
     - 1

The cell on its own has these pins. In the slice, AMP drives NBIAS.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - pin
     - direction
     - use
   * - VDD
     - inout
     - power
   * - VSS
     - inout
     - ground
   * - IBIAS
     - input
     - analog
   * - REFLO
     - input
     - analog
   * - REFBOT
     - input
     - analog
   * - AMP
     - output
     - analog
   * - NBIAS
     - input
     - analog
   * - PBIAS
     - output
     - analog

Area
----

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - part
     - area (um2)
   * - fold_slice, bounding box
     - 14379.6
   * - bias cell on its own, bounding box
     - 1226.72
   * - sizer's estimate of the slice
     - 14379.6
   * - kept by the sizer for the parts to come
     - 600

The area row allows at most 15000 um2, and it is met.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - view
     - file
     - state
   * - LEF of the slice
     - lef/fold_slice.lef
     - present
   * - LEF of the bias cell
     - lef/bias.lef
     - present
   * - Verilog-A model
     - va/fold_slice.va
     - present
   * - Verilog-A model parameters
     - va/fold_slice_params.spice
     - present
   * - model against the extracted slice
     - doc/model.rst
     - present
   * - datasheet
     - doc/datasheet.rst
     - this document

signoff's lef check: pass.

Run
---

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - item
     - value
   * - command
     - ``python3 -m gerfold datasheet --report build/signoff/fold_slice/report.json --design designs/fold_slice.toml --transfer build/model/tt_sp0/extracted.csv --config signoff/fold_slice.toml --pending signoff/pending --out build/datasheet``
   * - commit
     - d737e09bb4ce897d1cac6ed52326840670434c48
   * - signoff
     - 1.6c, verdict OPEN, release no
   * - checks
     - lock pass, drc pass, lvs pass, pex pass, lef pass, spec open, rebuilt pass, goals n/a, faults open
   * - report
     - build/signoff/fold_slice/report.json (sha256 ``0294b322dbd3ed3f60d8f0e08f89ee12561cacfd63896895bd5e3343ba2abbeb``)
   * - design file
     - designs/fold_slice.toml (sha256 ``bd3bf55223288b80d3bcd16c73b856942695f2c2298669d7311d19d156ecb1c2``)
   * - transfer
     - build/model/tt_sp0/extracted.csv (sha256 ``9a4955d287f0d8cea0a4411c1832e63d4c3fc928988bfa8fa8eb48ec4c7d5352``)
