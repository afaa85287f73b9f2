Layout
======

``make layout`` draws the slice from the design file. It first holds every size to the
generator's own limits (layout/limits.py, below) and draws nothing when one is past. Magic's
sky130 generators then draw every device (layout/mos_devices.tcl, driven by layout/mos.py), and
klayout.db places them into blocks and wires the blocks (layout/resistors.py, layout/mos.py,
layout/bias.py, layout/build.py, layout/route.py).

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
     - the eleven devices of the tracking bias in three rings, and the RB string in one row
     - 68.42 x 17.68

Every resistor unit is one straight res_high_po_0p69 body, 4.2 um long, with li1 heads.
Units are 0.48 um apart, the space that the rule document's poly.9 asks between a poly resistor
and other poly. Both sign-off decks accept 0.21 um, which would save about 980 um2 over the
resistor blocks, but we keep to poly.9. The resistor blocks and the folder cores each have
their own p+ guard ring on VSS, and the cell has an outer p+ ring.

Bias block
----------

The bias block draws the tracking bias cell (circuit.bias) as one cell, named bias. All of its
devices come from Magic's generators without rings of their own, and the block draws three rings
round them. The PMOS row stands on the left in an n-well with an n+ ring. It holds MPREF, then
MPD and MP as the two fingers of one diffusion with the VDD strip between them, then MPL1 and
MPL2 in the same way. Every PMOS gate strap is joined to the left strip on met1, which makes the
three diodes MPREF, MPD and MPL1.

The NMOS ring follows. MA2 and MA1 are the two fingers of one lvt diffusion with TAIL in the
middle, and a single-finger lvt dummy on each side has its gate and strips on VSS, so the pair
passes the row rule of the layout check. MNS stands over MNSINK with their gate contacts facing,
joined on li1 as NBIAS. The RB string is a resistor array of one row, X at the left end and
REFBOT at the right, with a dummy unit at each end. Its ring shares the right side of the NMOS
ring. MNT and MNI are turned by 90 degrees and sit in a small p+ ring above the string, with
their gate contacts facing, joined on li1 as IBIAS. The p+ taps of the three rings touch and form
one tap with three holes, which the layout check reports as one ring.

The inner nets run on met2 tracks at fixed heights from the centre line of the PMOS row. X
starts just inside the shortest strip that it meets. The widths and the string length that leave
a track without its strip, or X against PBIAS, or TAIL without room between PD and the NBIAS pad,
are refused before the block is drawn (Limits of the generator). ``bias.plan`` gives the block's
height, centre line, MNT's lower strip and the NBIAS pad from the generator rules alone, and
tests/test_limits.py holds it to the drawn block where the string, the PMOS row and the NMOS
ring each set the height.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - taken from
   * - VDD
     - left
     - the n+ ring
   * - AMP, PBIAS
     - left
     - the ends of their tracks
   * - REFLO
     - top
     - the gate contact of MA2
   * - NBIAS
     - top
     - the upper gate contact of MNS
   * - IBIAS
     - top
     - the drain of MNI
   * - REFBOT
     - right
     - the last head of the string
   * - VSS
     - bottom
     - the p+ ring below MNSINK

AMP and NBIAS are two pins. In fold_slice the top level joins them as NBIAS, and in the cell on
its own they stay apart, so that a bench can break the loop there. ``make layout`` writes that
cell as build/gds/bias.gds (``python3 -m layout.build DESIGN GDS --bias BIAS_GDS``) with a met2
pin and a label for each port in its top cell.

The block was first drawn and checked with ``signoff run signoff/fold_slice.toml --only drc,lvs``
in a copy of the project, on a design file that the sizer had written before the area model knew
the new block. DRC was clean in both cells and LVS matched 36 devices and 8 ports in bias and 318
devices and 13 ports in fold_slice, but the slice measured 15439 um2, above the specification's
15000 um2, because a string of 25 long units set the block's height. With this area model the
sizer keeps the slice inside the row. The sizing now committed draws a bias block of
80.71 x 15.20 um and a slice of 84.16 x 170.86 um (14380 um2, ``make layout`` on this
change's designs/fold_slice.toml, recorded in tests/cases/area_fold_slice.json). The bias
blocks of the other four designs of the area model were built and measured but not run
through signoff.

Floor plan
----------

layout/build.py splits the blocks into rows and keeps the split with the smallest bounding
box. Folder A is placed at the bottom and folder B, mirrored, at the top. Between them are the
rows of the loads, the bias block, the ladder and the interpolator, in the split that
gives the smallest box. The slice measures 84.16 x 170.86 um (14380 um2) against the
specification's 15000 um2.
DRC, LVS and extraction pass in ``signoff run signoff/fold_slice.toml``, and each block passed
DRC and LVS on its own in scratch runs while it was drawn.

Limits of the generator
-----------------------

layout/limits.py holds every size that the generator can draw, and ``python3 -m layout.build``
checks the design against all of them before Magic runs. A design past one or more limits exits
with 1, prints one line for each that names the device, its size and the limit, writes nothing to
the GDS paths and removes an older layout left there. gerfold size reads the same module
(doc/sizer.rst).

.. list-table::
   :header-rows: 1

   * - size
     - drawn
     - just past, as built without the check
   * - pair finger
     - 4.40 to 8.61 um
     - 4.39 um: met2 spacing between the VIN line of the middle row and its drain track (at
       3.5 um VIN shorts to OUTA_P); 8.62 um: LU.2
   * - tail finger
     - from the pair finger less 1.12 um up to the pair finger
     - 3.85 um against 4.98 um: met1 spacing between the NBIAS strap and the VSS via pads (at
       3.0 um LVS fails as well); 4.99 um: nsdm.1, and at 6.225 um the tails short into the ring
   * - bleed finger
     - 2.16 to 27.89 um
     - 2.15 um: met2 spacing between the bleed row's tracks; 27.9 um: LU.3
   * - pair and bleed finger count
     - even
     - an odd count draws the ABBA row with unequal devices (LVS sizes)
   * - L of pair, tail, bleed, MPREF and the amplifier loads
     - 0.56 um and longer
     - 0.55 um: the gate strap gets no contact and LVS fails
   * - L of MA1 and MA2, of MNS and MNSINK, of MNI
     - 0.42, 0.54 and 0.18 um and longer
     - 0.41, 0.53 and 0.17 um: met1 spacing in the bias block
   * - W of MPREF, the amplifier loads and MA1 and MA2
     - 4.32 um and wider
     - 4.31 um: met2 spacing between X and PBIAS (at 3.32 um they short)
   * - W of MNS and MNSINK
     - 1.43 um and wider
     - 1.42 um: no room for TAIL under the NBIAS pad
   * - finger count of the bias devices
     - one
     - two fingers of MNT draw half its width (LVS sizes)
   * - unit length
     - long enough that MNT's lower strip lies 0.6 um above PD, with the block's centre line at
       half its height
     - 1.9 um with the committed sizes and 2.0 um with a 12 um MPREF: no room for TAIL

Each limit was found by building designs on both sides of it with the generator as it stood
before it checked anything (commit 1ca1408): a copy of the tree for each design, then
``make emit layout``, ``make check-layout`` and ``signoff run signoff/fold_slice.toml --only
drc,lvs``. 156 designs were built, the committed one and 155 that change it in one or two
sizes. For the three finger counts (pairs of 9, bleeds of 5 and MNT of 2) the generator's old
refusal was taken out of the copy.
Every design that layout/limits.py accepts passed drc and lvs in those runs, except the four
below, and every design that it refuses failed drc or lvs, or stopped in the bias block. The
committed design, the first slice and the other area designs are inside every limit, except
tests/cases/area_tall_tails.toml, whose tails are wider than its pairs.

tests/test_limits.py draws a design just inside each limit, which must pass the layout check,
and refuses one just past each, which must leave no GDS. It does not run drc or lvs on them.

What the limits do not cover:

- The top level's met3 routing breaks met3.2 (0.3 um) for some placements of the blocks. In the
  runs above it did with L 0.56 um for the tails, with the res_high_po_5p73 unit, with loads of
  2 units and with a bias string of 200 units, each with every other size committed. Each left
  one violation a few nm wide between two nets. These are not size limits, and the router is not
  mended (signoff/pending, gerfold:layout_router).
- The layout check fails a turned MNI 20 um wide, which it takes for a pair row without
  dummies, although drc and lvs pass.
- Sizes above those built were not tried: gate lengths above 8 um, more than 40 pair fingers,
  finger widths of the bias devices above 28 um, and units longer than 30 um.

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

LEF abstract
------------

``make lef`` writes a block abstract of each built cell, build/lef/fold_slice.lef and
build/lef/bias.lef, from the GDS that ``make emit layout`` leaves in build/gds. layout/lef.py
reads the GDS into Magic, makes every port label of the top cell a Magic port with the
direction and use of the circuit's port table (``circuit.TOP_PORT_TABLE`` and
``circuit.BIAS_PORT_TABLE``, from which ``TOP_PORTS`` and ``BIAS_PORTS`` are taken), numbers the
ports in the table's order and writes the abstract with Magic's own ``lef write -hide -pinonly``.
lef/ holds the committed copies.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
     - fold_slice
     - bias
   * - VDD
     - inout
     - power
     - met3
     - met2
   * - VSS
     - inout
     - ground
     - met3
     - met2
   * - VIN, REFHI
     - input
     - analog
     - met3
     -
   * - REFLO, REFBOT, IBIAS
     - input
     - analog
     - met3
     - met2
   * - OUTA_P, OUTA_N, OUTI_P, OUTI_N, OUTB_P, OUTB_N
     - output
     - analog
     - met3
     -
   * - AMP, PBIAS
     - output
     - analog
     -
     - met2
   * - NBIAS
     - input
     - analog
     -
     - met2

NBIAS is an input of the bias cell because fold_slice drives it from AMP one level up. Each PIN
is the drawn pin shape under its label at the cell's edge, 0.5 um square in fold_slice and
0.6 um square in bias. With -hide every other layer that the cell draws becomes obstruction over
the whole cell, cut back round the pins on their own layer. In fold_slice that is nwell, pwell,
li1 and met1 to met4, and in bias nwell, li1, met1 and met2. -pinonly keeps the rest of each
port's wire in the obstruction as well. Without it Magic extends a pin along its wire, for
IBIAS 41.9 um into the slice. The SIZE is Magic's box of the cell, which its well layers take
up to 5 nm past the GDS box (84.17 x 170.87 um for 84.16 x 170.86 um, and 80.71 x 15.21 um for
80.705 x 15.20 um).

Magic writes no date, path or version into the LEF, and two runs of ``make lef`` gave identical
files. The first line, a comment that names the generator, is added by layout/lef.py because
``lef write`` has no option for one. Nothing else in Magic's output is changed. A missing GDS, a
top cell without a label for one of the table's ports, a Magic failure or a LEF whose pins are
not the table's in order, direction and use makes ``make lef`` exit with 1 and the reason,
writing nothing and removing an older file at the LEF path. ``make lef`` takes about 2 s for both
cells. tests/test_lef.py writes both abstracts again from build/gds and compares them with lef/,
and it runs the writer on a missing GDS, on a bias GDS without the AMP label and with a Magic
that fails.

signoff holds the abstracts in two checks. The lef check reads lef/fold_slice.lef and
lef/bias.lef against the layouts, and [[rebuilt]] compares lef/*.lef with build/lef/*.lef. With
``signoff run signoff/fold_slice.toml --only drc,lvs,lef,rebuilt`` after
``make emit layout lef``, on this change over 2962f7a, both passed:

.. list-table::
   :header-rows: 1

   * - check
     - fold_slice
     - bias
   * - lef size
     - 84.17 by 170.87 um
     - 80.71 by 15.21 um
   * - lef pins
     - 13 pins
     - 8 pins
   * - lef cover
     - 0 pieces of metal under no PIN or OBS
     - 0 pieces of metal under no PIN or OBS
   * - rebuilt
     - lef/fold_slice.lef equals build/lef/fold_slice.lef
     - lef/bias.lef equals build/lef/bias.lef

drc and lvs passed in the same run. The full ``signoff run`` was not made with this change.

Area model
----------

gerfold/area.py gives the size of the slice from the design file alone, for the sizer's area
budget. ``area.blocks(design)`` returns the width and height of every block that layout/build.py
places, and ``area.area(design)`` returns the top cell after the same row placement, margin and
guard ring. It draws nothing and runs neither Magic nor KLayout, and one call takes about 1 ms.

The device cells are sized from the rules of the kit's Magic generator (layout/cells.py, which
layout/limits.py and layout/bias.py use too):

- A finger pitch is the gate length plus 0.29 um, a 0.17 um contact between two 0.145 um gate
  to contact spaces. A row of fingers has one contacted strip more, and below 0.185 um a
  multi-finger gate is spaced as if it were 0.185 um long.
- A row cell reaches from its centre by half the finger width, the gate to poly contact space
  (0.275 um for the nfets, 0.32 um for the pfet), half a contact and the 0.1 um of npc round it.
- A unit resistor is its length less 0.16 um, plus 2.08 um of head at each end.

Every half size is rounded to the 5 nm grid, halves up, as Magic rounds them. The blocks then
follow the constants and the arrangement of layout/mos.py, layout/bias.py and
layout/resistors.py, and the
resistor arrays take their rows and columns from ``resistors._shape``. The placement tries every
split of the seven blocks into rows, as ``build.place`` does, but scores all 877 splits at once
with numpy. tests/test_area.py checks that both pick the same box for random block sizes, and
reads the generator rules back from the kit.

Some spacings are bare numbers in layout/mos.py and layout/build.py, and gerfold/area.py
restates them. A change to one of them there shows in the tests only once the recorded layouts
are built and recorded again.

The folder rows keep their clearance to the p+ ring from the pair cell alone, so a tail cell
taller than a pair cell reaches across the ring. The generator refuses such a design now, and
the model still follows the box that was drawn before, which is taller than the ring. The
bias block's height is ``bias.plan``'s. Before, the model took the PMOS row at half its height,
which was right only where the string set the height of the block.

We built four designs and recorded their sizes in tests/cases with
``python3 tests/cases/area_record.py DESIGN GDS tests/cases/area_NAME.json --built-by COMMAND``
right after each build. The model gives every block and the top cell to the nanometre in all
four. The tests hold the total within 1 % and each block within 2 % at the slice's own design,
and within 3 % and 5 % at the others.

.. list-table::
   :header-rows: 1

   * - design
     - built by
     - built and modelled (um)
   * - designs/fold_slice.toml
     - ``make layout``
     - 101.33 x 144.86 (14679 um2)
   * - tests/cases/area_devices.toml: pairs 100/2 um with 20 fingers, tails 56/8 um with 14,
       bleeds 80/12 um
     - ``python3 layout/build.py tests/cases/area_devices.toml /tmp/area_devices/fold_slice.gds
       --devices /tmp/area_devices/devices``
     - 277.33 x 132.47 (36738 um2)
   * - tests/cases/area_tall_tails.toml: as above with tails of 7 fingers and bleeds 40/2 um
     - ``python3 layout/build.py tests/cases/area_tall_tails.toml
       /tmp/area_tall_tails/fold_slice.gds --devices /tmp/area_tall_tails/devices``
     - 184.61 x 148.98 (27503 um2)
   * - tests/cases/area_resistors.toml: loads of 16 units, interpolator strings of 48, unit
       length 8 um
     - ``python3 layout/build.py tests/cases/area_resistors.toml
       /tmp/area_resistors/fold_slice.gds --devices /tmp/area_resistors/devices``
     - 122.04 x 189.22 (23092 um2)

The tall-tail design is the case above, drawn before the generator refused it, with tails
crossing the ring, and it also has the NMOS rows wider than the bleed row. Three more designs,
with the 0p35 and 1p41 unit resistors, uneven finger widths and gate lengths down to 0.5 um,
also matched exactly. They were built once and not kept, and gate lengths under 0.56 um are
refused now.

``area.AreaError`` is raised where layout/mos.py, layout/bias.py or layout/build.py would stop:
an odd finger count for the pairs or the bleeds, a bias device with more than one finger, or no
split into rows within the aspect ratio limit of 2.5. The model gives an area for every other
design, also for those that layout/limits.py refuses, because the sizer scores such designs and
drops them itself. The model does not route. A design that it accepts can still fail in the
routing of a resistor array or of the top level.
