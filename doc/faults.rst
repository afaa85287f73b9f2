Planted faults
==============

The slice carries the four faults of the specification, one of the layout check and one of the
prediction check, each a patch in tests/faults/ and one or more [[fault]] entries in
signoff/fold_slice.toml. signoff applies
the patch to a copy of the project and its build, runs the entry's build command there, and expects the named check to
fail where it passes on the clean slice. Every patch starts by saying that it is a deliberate
test bug. tests/test_faults.py checks that each patch applies cleanly to the current sources,
that each entry names a patch, and that the patched cell descriptions change exactly the device
that the patch names.

.. list-table::
   :header-rows: 1
   :widths: 22 26 20 32

   * - entry
     - patch
     - must fail
     - status
   * - pair_half_width
     - pair_half_width.patch
     - error_a2
     - caught
   * - load_quarter_unit_lvs
     - load_quarter_unit.patch
     - lvs
     - caught
   * - load_quarter_unit_slope
     - load_quarter_unit_matched.patch
     - slope_a2
     - open: slope_a2 fails without the fault
   * - load_quarter_unit_error
     - load_quarter_unit_matched.patch
     - error_a2
     - caught
   * - interpolator_open_lvs
     - interpolator_open.patch
     - lvs
     - caught
   * - interpolator_open_error
     - interpolator_open_matched.patch
     - error_i2
     - caught
   * - pair_dummy_untied
     - pair_dummy_untied.patch
     - ``make check-layout``
     - caught
   * - inl_offset_minimum
     - inl_offset_minimum.patch
     - ``gerfold check``, inl.sum_mv
     - caught
   * - port_order_swapped
     - port_order_swapped.patch
     - ``gerfold check``, slope_a2
     - caught

The status column is that of the signoff run of the sized slice at 3437b32, and for
inl_offset_minimum and port_order_swapped that of the whole ``signoff run`` of the commit that
added port_order_swapped, which caught both.

Layout faults and extraction
----------------------------

signoff extracts a layout only when it matches its schematic. ``signoff extract`` stops on a
mismatch and writes no netlist, so a specification row can't be simulated on a layout that
fails LVS. Each layout fault therefore comes in two patches. The plain patch damages the layout
alone, and its entry must fail lvs. The matched patch carries the same damage into the emitted
schematic as well, so LVS passes, signoff extracts the damaged layout, and its entry must fail a
specification row. This stands for the case where a designer draws the error into both views,
which only the simulation can catch.

A spec entry simulates its one row at the five corners and both slice positions, ten crossing
runs and no mismatch samples.

Pair at half width
------------------

MR2, the reference device of the second pair of the folder cell, keeps five of its ten fingers
(25 um instead of 50 um) in the schematic and the layout. This is the error of a device
copied with the wrong finger count. The pair row is then drawn as MR2's five fingers at the left
end followed by MI2's ten, because five fingers in the middle of the row would leave a drain
strip shared by the two devices. LVS passes. Both folders use the folder cell, so the crossings
of fold 2 move on A, B and I together.

The patch changes the cell description and the layout script rather than the design file,
because the design file holds one size for every pair device.

The reference device needs more gate drive for its half of the tail current, so the crossing
moves down by 31.5 to 42.0 mV over the corners and slice positions (-34.5 mV at tt, slice_pos 0),
well inside the 100 mV search window. error_a2 passes on the clean slice (0.85 mV at tt,
slice_pos 0).

Load unit at a quarter of its length
------------------------------------

RLP5, the sixth unit of the P load string in the load block, is drawn 1.05 um long instead of
4.2 um, as if one generator call had the wrong length. The heads of the short unit are carried
out on li1 to where the heads of a full unit sit, so the string stays joined. The load block is
shared by both folders, so the P load of A and of B is shortened by three quarters of one unit
body, about 5 % of R_L.

LVS merges each load string into one resistor and reports 47.25 um against 50.4 um. On the
extracted netlist of the matched patch the crossings of A move by about 6 mV, with the sign
of each crossing's slope, while the slope falls by about 2 %:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - clean
     - quarter-length unit
   * - error_a2, slice_pos 0
     - 0.85 mV
     - 6.17 mV
   * - slope_a2, slice_pos 0
     - 2.770 V/V
     - 2.713 V/V
   * - slope_a2, slice_pos 6
     - 2.823 V/V
     - 2.765 V/V

Over the corners and slice positions error_a2 lies between 5.7 and 7.2 mV with the fault.

The specification asks that this fault fail the slope row of its output. A realistic layout error
of this kind moves the slope by about 2 %, so it can fail slope_a2 only while the slope sits
within about 2 % above 3 V/V. Today slope_a2 fails without the fault, down to 2.10 V/V at ff_hot,
so the entry load_quarter_unit_slope has nothing to turn and stays listed in signoff/pending.
The same fault fails error_a2 by a wide margin, and load_quarter_unit_error holds that.

Interpolator string opened
--------------------------

The li1 strap that joins two units half way along the RBP string (from OUTI_P to OUTB_P) is not
drawn, as if it had been left out when the string was redrawn. LVS finds 23 resistors against
22 and 36 nets against 34. In the matched patch the emitted schematic leaves RBP12 on a net of
its own.

OUTI_P is then fed from OUTA_P alone, while OUTI_N still averages OUTA_N and OUTB_N. The I
crossing moves towards A's crossing, 12.5 mV below it, by 7.8 to 8.0 mV at every corner and
slice position (-7.85 mV at tt, slice_pos 0), against 0.87 mV on the clean slice. It does not land on A's crossing, because only the P string is open.
The load that the open string takes off A also moves error_a2 by about 2.7 mV.

Untied pair dummy
-----------------

The dummy at the tail end of the first pair row is still drawn, but its gate and strips are not
joined to the VSS track. This fault guards our own layout check on the real slice. The entry
runs ``make check-layout`` on the damaged layout and expects it to fail with "no VSS dummy at
the". The check reports the row of each folder core, at the right end in folder A and at the
left end in the mirrored folder B.

Runs
----

The ranges over the corners are those of the fault runs in the timed CI run of commit 1b69099
(doc/ci_run.rst), which caught six of the seven entries in 299 s on two cores and listed
load_quarter_unit_slope as open.
The figures at tt come from ``signoff sim signoff/fold_slice.toml crossing --corner tt
--samples 0`` in copies of the project at commit 3deb61a with each matched patch applied and
``make emit layout extract`` run, and the clean figures from the whole ``signoff run`` of that
commit.


Offset terms added as their minimum
-----------------------------------

The INL sum of the sizer (doc/sizer.rst) takes each term as the largest over the crossings and
corners. The patch makes ``budget.inl`` take the folder and comparator offsets as their least
instead, which shrinks the sum and would let the sizer pass a sizing over half an LSB. The
entry runs ``gerfold check`` at tt and slice_pos 0 and expects "inl.sum_mv missed". The
check recomputes the sum from the design file's figures with the sizer's own code and compares
it with the sum of the ngspice figures (doc/check.rst). The folder term that the sizer records
stays the largest, so only the sum shows the fault. The budget's own test
``test_inl_sum_by_hand`` fails on the patch as well (tests/test_faults.py).

Output A with its ports swapped
-------------------------------

The patch lists OUTA_N before OUTA_P in the port list of the emitted fold_slice cell. Every
bench connects the cell by position, so output A reaches the benches inverted, while LVS,
which matches ports by name, and the slope rows, which take the magnitude, both pass. The
crossing of an inverted output lies where it was, so every error row passes as well. The
entry runs ``make emit`` and ``gerfold check`` at tt and slice_pos 0 and expects
"slope_a2 missed": the check compares the slopes signed, and slope_a2 and slope_a3 come out
with the opposite sign of their prediction.

tests/test_check.py runs the check of both entries on two patched copies and on a clean one.
