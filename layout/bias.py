from types import SimpleNamespace

import klayout.db as db

from gerfold import circuit
from layout import cells, resistors
from layout.block import Block, LI1, MCON, MET1, MET2, NSDM, NWELL, PSDM
from layout.mos import (BAND, CLEAR, DIFF_GAP, VT_GAP, Row, add_box, add_via, gate_strap, generate,
                        pin, read_device, settings, tap_ring)

WELL = 180         # n-well round the n+ ring
WELL_GAP = 300     # n-well to the p+ ring
IMPLANT = 125      # psdm beyond a p+ ring
NPC_GAP = 270      # between devices that face each other with their gate contacts
LINE = 320         # met2 tracks, as wide as a via1 pad
# met2 tracks of the bias block, from its centre line
AMP_Y = 300
MIR_Y = -600
PBIAS_Y = -1500
PD_Y = 1200
VDD_Y = 2500       # the VDD pin on the left edge
X_LIFT = 200       # X runs this far inside the shortest strip that it meets
TAIL_DROP = 500    # TAIL stays this far below the NBIAS pad
TAIL_ABOVE_PD = 600  # and this far above the PD track
TURNED_STRIP = 270  # lower strip of a turned single finger above its box


def plan(chosen):
    """The bias block's rows and tracks as the generator will place them, in nm from its bottom.

    Computed from the kit's generator rules before anything is drawn, for the layout's own
    limits and the area model.
    """
    def row(device, count=1):
        return cells.row_device(device, count)

    pmos_half = max(row(chosen.pref).top, row(chosen.pref, 2).top, row(chosen.amp_load, 2).top)
    sink = row(chosen.nsink)
    turned_height = max(cells.diffusion(cells.drawn(device.l), 1) + 2 * cells.IMPLANT
                        for device in (chosen.amp_tail, chosen.amp_ref))
    string_height = cells.array(cells.unit(chosen), 1, chosen.bias_units + 2)[1]
    height = max(2 * (WELL + BAND + CLEAR + pmos_half),
                 2 * (IMPLANT + BAND + CLEAR) + max(2 * row(chosen.amp_in).top,
                                                    4 * sink.top + NPC_GAP),
                 string_height + 2 * (BAND + CLEAR) + turned_height,
                 string_height)
    height = (height + 9) // 10 * 10
    y0 = height // 2
    # MNT sits on the string's ring, with its lower strip at the same height for any length
    string_top = string_height - resistors.SELECT
    offset = sink.top + NPC_GAP // 2
    return SimpleNamespace(
        height=height, centre=y0,
        tail_strip=string_top + BAND + CLEAR + TURNED_STRIP,
        nbias_pad=y0 + offset + sink.contact_top - cells.CONTACT // 2,
        sink_offset=offset,
        strips={name: row(getattr(chosen, name)).strip
                for name in ("pref", "amp_load", "amp_in", "nsink")})


class Turned:
    """A single-finger device turned by 90 degrees, so that its strips run along x."""

    def __init__(self, top, layout, cell, left, bottom):
        box = db.Trans(db.Trans.R90, 0, 0) * cell.bbox()
        self.trans = db.Trans(db.Trans.R90, db.Vector(left - box.left, bottom - box.bottom))
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * cell.bbox()
        boxes = [s.bbox() for s in cell.shapes(layout.layer(*LI1)).each()]
        self.strips = sorted((self.trans * b for b in boxes if b.height() > b.width()),
                             key=lambda b: b.center().y)
        self.pads = sorted((self.trans * b for b in boxes if b.width() >= b.height()),
                           key=lambda b: b.center().x)
        self.x = self.box.center().x


def _line(cell, layout, x0, y0, x1, y1):
    """A met2 line of the block between two points on one axis."""
    half = LINE // 2
    add_box(cell, layout, MET2, min(x0, x1) - half, min(y0, y1) - half,
            max(x0, x1) + half, max(y0, y1) + half)


def _pad_via(cell, layout, x, y):
    """mcon, met1, via1 and met2 on an li1 gate pad or resistor head."""
    add_box(cell, layout, MCON, x - 85, y - 85, x + 85, y + 85)
    add_via(cell, layout, x, y)


def _on_strip(row, x, y, name):
    if abs(y - row.y) > row.strip_half - 160:
        raise ValueError(f"bias: the {name} track misses the strip it should reach")
    return x


def bias_shape(chosen):
    """Devices of the bias block as (key, model, Mos, fingers), and the check on their fingers."""
    for name, mos in (("nsink", chosen.nsink), ("pref", chosen.pref), ("amp_in", chosen.amp_in),
                      ("amp_load", chosen.amp_load), ("amp_tail", chosen.amp_tail),
                      ("amp_ref", chosen.amp_ref)):
        if mos.nf != 1:
            raise ValueError(f"bias devices are drawn with one finger, {name} has nf {mos.nf}")
    return [("pref", chosen.pref, 1), ("pref", chosen.pref, 2), ("load", chosen.amp_load, 2),
            ("in", chosen.amp_in, 1), ("in", chosen.amp_in, 2), ("sink", chosen.nsink, 1),
            ("tail", chosen.amp_tail, 1), ("ref", chosen.amp_ref, 1)]


def _bias_check(schematic):
    """The drawn wiring holds only for the bias cell as circuit.bias describes it."""
    expected = {"MNI": ("IBIAS", "IBIAS", "VSS"), "MNT": ("TAIL", "IBIAS", "VSS"),
                "MA1": ("AMP", "X", "TAIL"), "MA2": ("MIR", "REFLO", "TAIL"),
                "MPL1": ("MIR", "MIR", "VDD"), "MPL2": ("AMP", "MIR", "VDD"),
                "MNS": ("PD", "NBIAS", "VSS"), "MPD": ("PD", "PD", "VDD"), "MP": ("X", "PD", "VDD"),
                "MNSINK": ("PBIAS", "NBIAS", "VSS"), "MPREF": ("PBIAS", "PBIAS", "VDD")}
    drawn = {d.name: tuple(d.pins[p] for p in "DGS") for d in schematic.devices if "D" in d.pins}
    if drawn != expected:
        raise ValueError("the bias cell does not match the drawn bias block")


def _bias_devices(layout, chosen, devices):
    """Generated cells of the bias devices, in the order of bias_shape."""
    entries = []
    for prefix, mos, count in bias_shape(chosen):
        name = f"bias_{prefix}_w{mos.finger_w:g}_l{mos.l:g}_nf{count}".replace(".", "p")
        entries.append((name, mos.model, settings(mos, count)))
    generate(devices, entries)
    return [read_device(layout, devices, e[0]) for e in entries]


def _bias_string(layout, chosen, devices, schematic):
    """RB in one row from X to REFBOT, a dummy unit at each end, without pins."""
    unit = resistors.Unit(layout, chosen, devices)
    strings = [d for d in schematic.devices if d.kind == "resistor"]
    nodes = resistors.chain(strings, "X")
    array = resistors.Array(layout, "res_bias", unit, 1, len(strings) + 2)
    array.heads.update(resistors.serpentine(nodes, [(0, c) for c in range(1, len(strings) + 1)]))
    array.draw([])
    return array


def _turned_diode(cell, layout, device):
    """The lower strip of a turned device to its right gate contact, on met1."""
    pad, strip = device.pads[1], device.strips[0]
    x, y = pad.center().x, strip.center().y
    add_box(cell, layout, MCON, x - 85, pad.bottom, x + 85, pad.bottom + 170)
    add_box(cell, layout, MET1, x - 145, y - 115, x + 145, pad.bottom + 230)
    add_box(cell, layout, MET1, strip.right - 200, y - 115, x + 115, y + 115)


def bias_block(layout, chosen, devices):
    schematic = circuit.bias(chosen)
    _bias_check(schematic)

    (pref_cell, mirror_cell, load_cell, dummy_cell, pair_cell, sink_cell,
     tail_cell, ref_cell) = _bias_devices(layout, chosen, devices)
    array = _bias_string(layout, chosen, devices, schematic)

    # HEIGHT
    # the PMOS row in its well, the NMOS ring, the string with the IBIAS ring above it
    pmos_half = max(c.bbox().top for c in (pref_cell, mirror_cell, load_cell))
    sink_half = sink_cell.bbox().top
    turned_height = max(c.bbox().width() for c in (tail_cell, ref_cell))
    string_height = array.outline.height()
    height = max(2 * (WELL + BAND + CLEAR + pmos_half),
                 2 * (IMPLANT + BAND + CLEAR) + max(2 * pair_cell.bbox().top,
                                                    4 * sink_half + NPC_GAP),
                 string_height + 2 * (BAND + CLEAR) + turned_height,
                 string_height)
    height = (height + 9) // 10 * 10
    y0 = height // 2

    cell = layout.create_cell("bias")
    pins = {}

    # PMOS ROW
    # MPREF, then MPD and MP on one diffusion, then MPL1 and MPL2
    left = WELL + BAND + CLEAR
    pmos = []
    for c in (pref_cell, mirror_cell, load_cell):
        pmos.append(Row(cell, layout, c, left, y0))
        left = pmos[-1].right + DIFF_GAP
    pref, mirror, load = pmos
    nring = db.Box(WELL, y0 - pmos_half - CLEAR - BAND, load.right + CLEAR + BAND,
                   y0 + pmos_half + CLEAR + BAND)
    nwell = nring.enlarged(WELL, WELL)
    add_box(cell, layout, NWELL, nwell.left, nwell.bottom, nwell.right, nwell.top)
    tap_ring(cell, layout, nring, NSDM)
    # psdm across each gap, as high as the lower of its two devices
    for a, b in zip(pmos, pmos[1:]):
        implant = min(row.implant_half(layout, PSDM) for row in (a, b))
        add_box(cell, layout, PSDM, a.right, y0 - implant, b.left, y0 + implant)

    # NMOS ROW
    # the lvt pair between its dummies, then MNS over MNSINK with their gates facing
    ring_left = nwell.right + WELL_GAP
    left = ring_left + BAND + CLEAR
    dummies = [Row(cell, layout, dummy_cell, left, y0)]
    pair = Row(cell, layout, pair_cell, dummies[0].right + DIFF_GAP, y0)
    dummies.append(Row(cell, layout, dummy_cell, pair.right + DIFF_GAP, y0))
    offset = sink_half + NPC_GAP // 2
    sink_left = dummies[1].right + VT_GAP
    mns = Row(cell, layout, sink_cell, sink_left, y0 + offset)
    msink = Row(cell, layout, sink_cell, sink_left, y0 - offset)
    ring_right = mns.right + CLEAR + BAND
    tap_ring(cell, layout, db.Box(ring_left, IMPLANT, ring_right, height - IMPLANT), PSDM)
    implant = pair_cell.bbox_per_layer(layout.layer(*NSDM)).top
    add_box(cell, layout, NSDM, dummies[0].left - 125, y0 - implant, mns.right + 125, y0 + implant)

    # STRING
    # its ring shares the right side of the NMOS ring
    shift = db.Vector(ring_right - array.ring_out.left, -array.outline.bottom)
    cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(shift)))
    string_top = array.ring_out.top + shift.y

    # IBIAS RING
    # MNT and MNI turned, over the string
    left = ring_right + BAND + CLEAR
    bottom = string_top + BAND + CLEAR
    mnt = Turned(cell, layout, tail_cell, left, bottom)
    mni = Turned(cell, layout, ref_cell, mnt.box.right + NPC_GAP, bottom)
    small = db.Box(ring_right, string_top, mni.box.right + CLEAR + BAND, height - IMPLANT)
    tap_ring(cell, layout, small, PSDM)
    width = max(array.outline.right + shift.x, small.right + IMPLANT)

    # DIODES
    for row in pmos:
        y = gate_strap(cell, layout, row.top_pads, row.strips[0] - 115, row.top_pads[-1].right)
        add_box(cell, layout, MET1, row.strips[0] - 115, y0 + row.strip_half - 100,
                row.strips[0] + 115, y + 115)
    _turned_diode(cell, layout, mni)

    # GATES
    # NBIAS across the facing pads of MNS and MNSINK, IBIAS across those of MNT and MNI
    upper, lower = mns.bottom_pads[0], msink.top_pads[0]
    add_box(cell, layout, LI1, upper.left, lower.bottom, upper.right, upper.top)
    a, b = mnt.pads[1], mni.pads[0]
    bottom, top = max(a.bottom, b.bottom), min(a.top, b.top)
    if top - bottom < 170:
        raise ValueError("bias: the gate contacts of MNT and MNI do not face each other")
    add_box(cell, layout, LI1, a.left, bottom, b.right, top)

    # SUPPLIES
    # PMOS sources down to the n+ ring, NMOS sources and dummies to the p+ rings
    inner = nring.bottom + BAND
    for row, k in ((pref, 1), (mirror, 1), (load, 1)):
        x = row.strips[k]
        add_box(cell, layout, MET1, x - 115, inner, x + 115, y0 - row.strip_half + 115)
    for row in dummies:
        pad = row.top_pads[0]
        add_box(cell, layout, LI1, row.strips[0] - 85, pad.bottom - 400, row.strips[-1] + 85,
                pad.top)
        for x in row.strips:
            add_box(cell, layout, MET1, x - 115, IMPLANT + BAND, x + 115, y0 - row.strip_half + 115)
    x = msink.strips[1]
    add_box(cell, layout, MET1, x - 115, IMPLANT + BAND, x + 115, msink.y - msink.strip_half + 115)
    x = mns.strips[1]
    add_box(cell, layout, MET1, x - 115, mns.y + mns.strip_half - 115, x + 115,
            height - IMPLANT - BAND)
    for device in (mnt, mni):
        strip = device.strips[1]
        add_box(cell, layout, MET1, device.x - 115, strip.center().y, device.x + 115,
                height - IMPLANT - BAND)

    # TRACKS
    shortest = min(row.strip_half for row in pmos + [pair])
    y_x = y0 - shortest + X_LIFT
    tracks = {"AMP": (y0 + AMP_Y, [(load, 2), (pair, 2)]),
              "MIR": (y0 + MIR_Y, [(load, 0), (pair, 0)]),
              "PBIAS": (y0 + PBIAS_Y, [(pref, 0), (msink, 0)]),
              "PD": (y0 + PD_Y, [(mirror, 0), (mns, 0)]),
              "X": (y_x, [(mirror, 2)])}
    ends = {}
    for net, (y, strips) in tracks.items():
        xs = [_on_strip(row, row.strips[k], y, net) for row, k in strips]
        for x in xs:
            add_via(cell, layout, x, y)
        ends[net] = [y, min(xs), max(xs)]
    for net in ("AMP", "PBIAS"):
        ends[net][1] = LINE // 2
        pins[net] = [db.Box(0, ends[net][0] - 300, 600, ends[net][0] + 300)]
        box = pins[net][0]
        add_box(cell, layout, MET2, box.left, box.bottom, box.right, box.top)

    # X from MP to the gate of MA1 and the top of the string
    pad = pair.bottom_pads[1]
    x = pad.center().x
    _pad_via(cell, layout, x, pad.center().y)
    _line(cell, layout, x, pad.center().y, x, y_x)
    row, column, side = next(k for k, net in array.heads.items() if net == "X")
    x = array.x(column) + shift.x
    slot = min((y + shift.y for y in array.slots(row, side)), key=lambda y: abs(y - y_x))
    add_box(cell, layout, MCON, x - 85, slot - 85, x + 85, slot + 85)
    add_box(cell, layout, MET1, x - 115, min(slot, y_x) - 160, x + 115, max(slot, y_x) + 160)
    add_via(cell, layout, x, y_x)
    ends["X"][2] = x

    # TAIL from the pair's sources to MNT
    strip = mnt.strips[0]
    y_tail = strip.center().y
    y = min(y_tail, mns.top_pads[0].center().y - TAIL_DROP, y0 + pair.strip_half - X_LIFT)
    if y < y0 + PD_Y + TAIL_ABOVE_PD:
        raise ValueError("bias: no room for the TAIL track above PD")
    add_via(cell, layout, _on_strip(pair, pair.strips[1], y, "TAIL"), y)
    add_via(cell, layout, mnt.x, y_tail)
    _line(cell, layout, mnt.x, y_tail, mnt.x, y)
    ends["TAIL"] = [y, pair.strips[1], mnt.x]

    for y, x0, x1 in ends.values():
        _line(cell, layout, x0, y, x1, y)

    # PINS ON THE TOP EDGE
    # REFLO on the gate of MA2, NBIAS on the gate of MNS, IBIAS from the drain of MNI
    for net, point, stack in (("REFLO", pair.top_pads[0].center(), True),
                              ("NBIAS", mns.top_pads[0].center(), True),
                              ("IBIAS", mni.strips[0].center(), False)):
        x, y = (mni.x, point.y) if net == "IBIAS" else (point.x, point.y)
        if stack:
            _pad_via(cell, layout, x, y)
        else:
            add_via(cell, layout, x, y)
        add_box(cell, layout, MET2, x - LINE // 2, y, x + LINE // 2, height)
        pin(cell, layout, pins, net, x, height - 300)

    # REFBOT out of the right edge
    row, column, side = next(k for k, net in array.heads.items() if net == "REFBOT")
    x = array.x(column) + shift.x
    y = array.slots(row, side)[0] + shift.y
    _pad_via(cell, layout, x, y)
    add_box(cell, layout, MET2, x - LINE // 2, y - LINE // 2, width, y + LINE // 2)
    pin(cell, layout, pins, "REFBOT", width - 300, y)

    # VSS on the bottom side of the p+ ring, VDD on the left side of the n+ ring
    x, y = msink.x // 5 * 5, IMPLANT + BAND // 2
    for dx in (-230, 230):
        add_via(cell, layout, x + dx, y)
    add_box(cell, layout, MET2, x - 300, 0, x + 300, y + 160)
    pin(cell, layout, pins, "VSS", x, 300)
    x, y = nring.left + BAND // 2, y0 + VDD_Y
    for dy in (-230, 230):
        add_via(cell, layout, x, y + dy)
    pin(cell, layout, pins, "VDD", 300, y)

    return Block(cell, pins)
