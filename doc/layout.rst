Layout
======

``make layout`` draws the slice from the design file. Magic's sky130 generators draw every
device (layout/mos_devices.tcl, driven by layout/mos.py), and klayout.db places them into blocks
and wires the blocks (layout/resistors.py, layout/mos.py, layout/build.py, layout/route.py).

Blocks
------

A block is drawn on li1, met1 and met2 only and offers each of its nets as a met2 pin at its
edge. The top level lands a via2 on every pin and routes met3 and met4 on a 0.9 um grid over
the blocks, then labels every port on metal at the edge of the routing area.

.. list-table::
   :header-rows: 1

   * - block
     - contents
     - size (um)
   * - folder core (two)
     - five ABBA pair rows (MI 5 fingers, MR 10, MI 5) each with its tail, single-finger VSS
       dummies at every row end, p+ ring round the NMOS, the two PMOS bleeds with VDD dummies
       in an n-well with an n+ ring
     - 97.88 x 44.00
   * - load (two)
     - the two 12-unit load strings in the order A B B A A B B A, dummy units at the row ends
     - 31.97 x 10.39
   * - ladder
     - one serpentine of 80 units in four rows, dummy units at the row ends
     - 28.46 x 37.03
   * - interpolator
     - the eight 24-unit strings as one ring, each P string on the centroid of its N partner
     - 62.39 x 37.03
   * - bias
     - the three mirror devices, each in its own ring
     - 18.4 x 10.2

Every resistor unit is one straight res_high_po_0p69 body, 4.2 um long, with li1 heads.
Units are 0.48 um apart, the space that the rule document's poly.9 asks between a poly resistor
and other poly. Both sign-off decks accept 0.21 um, which would save about 980 um2 over the
resistor blocks, but we keep to poly.9. The resistor blocks and the folder cores each have
their own p+ guard ring on VSS, and the cell has an outer p+ ring.

Floor plan
----------

layout/build.py splits the blocks into rows and keeps the split with the smallest bounding
box. Folder A is placed at the bottom and folder B, mirrored, at the top. Between them are the
row of the two loads and the bias block, and the row of the ladder and the interpolator. The
slice measures 101.33 x 144.86 um (14679 um2) against the specification's 15000 um2.
DRC, LVS and extraction pass in ``signoff run signoff/fold_slice.toml``, and each block passed
DRC and LVS on its own in scratch runs while it was drawn.

Layout check
------------

``make check-layout`` runs layout/check.py on the built GDS. It flattens the slice, takes KLayout's
own devices and nets of it (db.LayoutToNetlist with a MOS3 extractor and the port labels as net
names), and holds two rules:

- Every guard ring is a closed loop of tap, with at least one licon and one mcon to met1 on each of
  its four sides, on the net of a VSS label (p+ ring) or a VDD label (n+ ring inside the n-well).
  Every NMOS and every res_high_po body sits in a p+ ring of its own, every PMOS in an n+ ring of
  its own, and one p+ ring holds everything. A device that no closed ring of its kind holds is a
  missing ring; where a tap without a hole stands round it, the ring is reported open.
- Every row of pair devices (nfet_01v8_lvt, found by the lvtn layer over the gate) ends in a
  dummy on both sides, with gate, drain and source on the VSS net. A row is the lvt devices at one
  gate y, split where neighbours are more than 3 um apart.

It prints one line for each ring and each row and a closing line, and exits 1 on a failing line.
A missing or unreadable GDS, a GDS with no top cell, and one with no tap or no pair row exit 2.
On the slice it finds eleven closed rings (the outer ring, the NMOS and n-well rings of each
folder core, four resistor arrays, and the bias block's n+ ring and shared p+ ring) and ten pair
rows of 22 devices with both dummies, in about 1 s. tests/test_layout_check.py draws small
layouts for each failing case, and the fault entry pair_dummy_untied (doc/faults.rst) leaves one
dummy of the slice untied and expects the check to fail.

What the check does not hold:

- A ring is closed in tap. A ring whose tap is whole but whose li1 or met1 is cut still passes,
  and its tie may then run through the tap alone. One contact a side is enough; contact spacing
  and the corners are not checked, nor the middle stripe of a folder core.
- An open ring is recognised by devices inside its bounding box, which is right for the
  rectangular rings drawn here and not for other shapes.
- Only the pair rows are checked for dummies. The tail and bleed rows have dummies too but are
  not checked, and the size of a dummy is not compared with its row.
- Bulk and well ties of the devices themselves are outside the check.
