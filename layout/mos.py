import os
import subprocess
import tempfile

import klayout.db as db

from layout.block import (Block, DIFF, LI1, LICON, MCON, MET1, MET2, NSDM, NWELL, PSDM, TAP,
                          VIA1)

TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "mos_devices.tcl")

VIA = 150
VIA_PAD = 320  # met1 and met2 around a via1, 85 nm each side


def generate(devices, entries):
    """Run Magic's generators for (name, model, settings) entries; skip those already drawn."""
    missing = [e for e in entries if not os.path.exists(os.path.join(devices, e[0] + ".gds"))]
    if not missing:
        return
    os.makedirs(devices, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as listing:
        for name, model, settings in missing:
            pairs = " ".join(f"{k} {v}" for k, v in settings.items())
            listing.write(f"{name} {model} {pairs}\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    env = dict(os.environ, GERFOLD_DEVICES=devices, GERFOLD_DEVICE_LIST=listing.name)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, TCL],
                   env=env, check=True, capture_output=True, timeout=600)
    os.unlink(listing.name)
    for name, _, _ in missing:
        if not os.path.exists(os.path.join(devices, name + ".gds")):
            raise RuntimeError(f"Magic wrote no {name}.gds")


def read_device(layout, devices, name):
    """Read one generated GDS into layout and return its cell."""
    if layout.has_cell(name):
        return layout.cell(name)
    other = db.Layout()
    other.read(os.path.join(devices, name + ".gds"))
    source = other.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    return cell


def add_box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def add_via(cell, layout, x, y):
    half = VIA // 2
    pad = VIA_PAD // 2
    add_box(cell, layout, VIA1, x - half, y - half, x + half, y + half)
    add_box(cell, layout, MET1, x - pad, y - pad, x + pad, y + pad)
    add_box(cell, layout, MET2, x - pad, y - pad, x + pad, y + pad)


# FOLDER CORE

BAND = 500         # tap rings
BUS = 400          # vertical met1 buses
BUS_STEP = 900     # bus centres
TRACK = 400        # horizontal met2 tracks over the strips
DIFF_GAP = 270
VT_GAP = 400       # between lvt and standard dummies
CLEAR = 300        # from a ring to the devices


class Row:
    """A generated multi-finger device placed by the left edge of its diffusion."""

    def __init__(self, top, layout, cell, left, y):
        diff = cell.bbox_per_layer(layout.layer(*DIFF))
        self.x, self.y = left - diff.left, y
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(self.x, y)))
        self.left, self.right = left, left + diff.width()
        boxes = [s.bbox().moved(self.x, y) for s in cell.shapes(layout.layer(*LI1)).each()]
        strips = [b for b in boxes if b.height() > b.width()]
        pads = [b for b in boxes if b.width() >= b.height()]
        self.strips = sorted(b.center().x for b in strips)
        self.top_pads = sorted((b for b in pads if b.center().y > y), key=lambda b: b.left)
        self.bottom_pads = sorted((b for b in pads if b.center().y < y), key=lambda b: b.left)
        self.strip_half = min(b.top for b in strips) - y - 20
        self.cell = cell

    def implant_half(self, layout, implant):
        return self.cell.bbox_per_layer(layout.layer(*implant)).top


def settings(mos, count):
    return {"w": f"{mos.finger_w:g}", "l": f"{mos.l:g}", "nf": count,
            "guard": 0, "full_metal": 1, "viagate": 0}


def _abba(count):
    """Device (0 or 1) of each finger of two count-finger devices, as A B B A."""
    quarter = count // 2
    return [0 if k < quarter or k >= 3 * quarter else 1 for k in range(2 * count)]


def _strip_owners(fingers, source_parity):
    """Device of each drain strip, or None for a shared source strip."""
    owners = []
    for s in range(len(fingers) + 1):
        if s % 2 == source_parity:
            owners.append(None)
            continue
        beside = {fingers[f] for f in (s - 1, s) if 0 <= f < len(fingers)}
        if len(beside) != 1:
            raise ValueError("a drain strip is shared by two devices")
        owners.append(beside.pop())
    return owners


def gate_strap(cell, layout, pads, left, right):
    """Contacts on the given poly pads and a met1 strap along them from left to right."""
    y = pads[0].center().y
    for pad in pads:
        count = (pad.width() - 2 * 195 - 170) // 360 + 1
        start = pad.center().x - (count - 1) * 180
        for k in range(count):
            x = start + k * 360
            add_box(cell, layout, MCON, x - 85, y - 85, x + 85, y + 85)
    add_box(cell, layout, MET1, left, y - 115, right, y + 115)
    return y


def _tie_dummy(cell, layout, row, track_y):
    """Gate to both strips on li1, strips up to the supply track."""
    pad = row.top_pads[0]
    add_box(cell, layout, LI1, row.strips[0] - 85, pad.bottom - 400, row.strips[-1] + 85, pad.top)
    for x in row.strips:
        add_via(cell, layout, x, track_y)


def _track(cell, layout, y, left, right):
    add_box(cell, layout, MET2, left, y - TRACK // 2, right, y + TRACK // 2)


def tap_ring(cell, layout, outer, implant):
    """Tap ring on li1 and met1 inside the box outer; its implant grows 125 nm round it."""
    inner = outer.enlarged(-BAND, -BAND)
    band = db.Region(outer) - db.Region(inner)
    for layer in (TAP, LI1, MET1):
        cell.shapes(layout.layer(*layer)).insert(band)
    cell.shapes(layout.layer(*implant)).insert(
        db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125)))

    # contacts along the centre line, corners on the horizontal sides
    line = outer.enlarged(-BAND // 2, -BAND // 2)
    step = 500
    points = []
    count = line.width() // step
    start = line.left + (line.width() - count * step) // 10 * 5
    for y in (line.bottom, line.top):
        points += [(start + k * step, y) for k in range(count + 1)]
    count = (line.height() - 2 * step) // step
    start = line.bottom + step + (line.height() - 2 * step - count * step) // 10 * 5
    for x in (line.left, line.right):
        points += [(x, start + k * step) for k in range(count + 1)]
    for layer in (LICON, MCON):
        for x, y in points:
            add_box(cell, layout, layer, x - 85, y - 85, x + 85, y + 85)
    return line


def pin(cell, layout, pins, net, x, y):
    """A 600 nm met2 pin box centred at (x, y)."""
    add_box(cell, layout, MET2, x - 300, y - 300, x + 300, y + 300)
    pins.setdefault(net, []).append(db.Box(x - 300, y - 300, x + 300, y + 300))


def folder_block(layout, chosen, devices):
    from gerfold import circuit

    schematic = {d.name: d for d in circuit.folder(chosen).devices}
    pair, tail, bleed = chosen.pair, chosen.tail, chosen.bleed
    for prefix, mos in (("pair", pair), ("bleed", bleed)):
        if mos.nf % 2:
            raise ValueError(f"the {prefix} devices need an even finger count, not {mos.nf}")

    # DEVICES
    def name(prefix, mos, count):
        return f"fold_{prefix}_w{mos.finger_w:g}_l{mos.l:g}_nf{count}".replace(".", "p")

    entries = []
    for prefix, mos, count in (("pair", pair, 2 * pair.nf), ("pair", pair, 1),
                               ("tail", tail, tail.nf), ("tail", tail, 1),
                               ("bleed", bleed, 2 * bleed.nf), ("bleed", bleed, 1)):
        entries.append((name(prefix, mos, count), mos.model, settings(mos, count)))
    generate(devices, entries)
    (pair_cell, pair_dummy, tail_cell, tail_dummy,
     bleed_cell, bleed_dummy) = (read_device(layout, devices, e[0]) for e in entries)

    def diff_width(c):
        return c.bbox_per_layer(layout.layer(*DIFF)).width()

    cell = layout.create_cell("folder_core")
    pins = {}
    vin, nbias = schematic["MI0"].pins["G"], schematic["MT0"].pins["G"]
    outp, outn = schematic["MI0"].pins["D"], schematic["MR0"].pins["D"]
    vss, vdd, pbias = (schematic["MT0"].pins["S"], schematic["MBP"].pins["S"],
                       schematic["MBP"].pins["G"])

    # COLUMN PLAN
    # left to right: p+ ring, OUTN, OUTP and VIN buses, reference vias, pair row, tail row,
    # NBIAS bus, p+ ring
    ring_left = 125
    first_bus = ring_left + BAND + 300 + BUS // 2
    bus_x = {net: first_bus + k * BUS_STEP for k, net in enumerate((outn, outp, vin))}
    ref_x = bus_x[vin] + BUS // 2 + 460
    pair_left = ref_x + 300 + diff_width(pair_dummy) + DIFF_GAP
    pair_right = pair_left + diff_width(pair_cell)
    tail_dummy_left = pair_right + DIFF_GAP + diff_width(pair_dummy) + VT_GAP
    tail_left = tail_dummy_left + diff_width(tail_dummy) + DIFF_GAP
    tail_right = tail_left + diff_width(tail_cell)
    tail_end = tail_right + DIFF_GAP + diff_width(tail_dummy)
    nbias_x = tail_end + 300 + BUS // 2
    ring_right = nbias_x + BUS // 2 + 300 + BAND

    # ROW PLAN
    pitch = max(c.bbox().height() for c in (pair_cell, tail_cell)) + 270  # npc spacing
    pitch = (pitch + 9) // 10 * 10
    low_via = ring_left + BAND + 140 + 160 + 75
    first = ring_left + BAND + CLEAR + pair_cell.bbox().top
    # a p+ tap stripe across the middle keeps every n-diffusion within 15 um of a tap (LU.2);
    # it keeps 250 nm from the poly contacts on either side
    middle = 3
    contact_top = pair_cell.bbox_per_layer(layout.layer(*LI1)).top
    extra = max(0, (2 * (contact_top + 250 + 145) - pitch + 9) // 10 * 10)
    centres = [first + k * pitch + (extra if k >= middle else 0) for k in range(5)]
    stripe_y = (centres[middle - 1] + centres[middle]) // 2 // 5 * 5
    ring_top = centres[-1] + pair_cell.bbox().top + CLEAR + BAND
    high_via = ring_top - BAND - 300

    top_straps = {}
    # pins on the left edge are kept 1.8 um apart, so that the via2 pads above them fit
    output_rows = {outp: 1, outn: 3}
    vin_row = 2
    fingers = _abba(pair.nf)
    pair_owners = _strip_owners(fingers, (pair.nf // 2) % 2)
    tail_owners = _strip_owners([0] * tail.nf, 0)
    for k, y in enumerate(centres):
        input_device, ref_device = schematic[f"MI{k}"], schematic[f"MR{k}"]
        tail_device = schematic[f"MT{k}"]
        if tail_device.pins["D"] != input_device.pins["S"] or input_device.pins["G"] != vin:
            raise ValueError(f"pair {k} does not match the drawn folder core")
        drains = [input_device.pins["D"], ref_device.pins["D"]]

        row = Row(cell, layout, pair_cell, pair_left, y)
        dummies = [Row(cell, layout, pair_dummy, pair_left - DIFF_GAP - diff_width(pair_dummy), y),
                   Row(cell, layout, pair_dummy, pair_right + DIFF_GAP, y)]
        tails = Row(cell, layout, tail_cell, tail_left, y)
        dummies += [Row(cell, layout, tail_dummy, tail_dummy_left, y),
                    Row(cell, layout, tail_dummy, tail_right + DIFF_GAP, y)]

        implant = pair_cell.bbox_per_layer(layout.layer(*NSDM))
        add_box(cell, layout, NSDM, dummies[0].left - 125, y + implant.bottom,
                tail_end + 125, y + implant.top)

        half = row.strip_half
        third = (half - 700) // 3 // 5 * 5  # tracks stay on the 5 nm grid for any finger width
        source_y, drain_y = y - half + 700, [y + third, y - third]
        supply_y = y + half - 700

        # gates: VIN on the top pads, the reference on the bottom ones
        ends = [p for p, f in zip(row.top_pads, fingers) if f == 0]
        top_straps[vin] = gate_strap(cell, layout, ends, bus_x[vin] - BUS // 2, ends[-1].right)
        inner = [p for p, f in zip(row.bottom_pads, fingers) if f == 1]
        ref_y = gate_strap(cell, layout, inner, ref_x - 160, inner[-1].right)
        add_via(cell, layout, ref_x, ref_y)
        ref = ref_device.pins["G"]
        add_box(cell, layout, MET2, 0, ref_y - 160, ref_x, ref_y + 160)
        pin(cell, layout, pins, ref, 300, ref_y)

        # drains to the output buses on tracks of equal length, sources to the tail
        for device, net in enumerate(drains):
            strips = [x for x, o in zip(row.strips, pair_owners) if o == device]
            for x in strips:
                add_via(cell, layout, x, drain_y[device])
            add_via(cell, layout, bus_x[net], drain_y[device])
            left = bus_x[net] - 160
            if output_rows[net] == k:
                left = 0
                pin(cell, layout, pins, net, 300, drain_y[device])
            _track(cell, layout, drain_y[device], left, row.strips[-1] + 160)
        if k == vin_row:
            vin_y = y + 2 * third
            add_via(cell, layout, bus_x[vin], vin_y)
            add_box(cell, layout, MET2, 0, vin_y - 160, bus_x[vin], vin_y + 160)
            pin(cell, layout, pins, vin, 300, vin_y)
        sources = [x for x, o in zip(row.strips, pair_owners) if o is None]
        tail_drains = [x for x, o in zip(tails.strips, tail_owners) if o == 0]
        tail_sources = [x for x, o in zip(tails.strips, tail_owners) if o is None]
        for x in sources + tail_drains:
            add_via(cell, layout, x, source_y)
        _track(cell, layout, source_y, sources[0] - 160, tail_drains[-1] + 160)

        # tail gate to NBIAS, tail sources and dummies to VSS
        top_straps[nbias] = gate_strap(cell, layout, tails.top_pads,
                                        tails.top_pads[0].left, nbias_x + BUS // 2)
        for x in tail_sources:
            add_via(cell, layout, x, supply_y)
        for dummy in dummies:
            _tie_dummy(cell, layout, dummy, supply_y)
        add_via(cell, layout, ring_right - BAND // 2, supply_y)
        _track(cell, layout, supply_y, dummies[0].strips[0] - 160, ring_right - BAND // 2 + 160)

    # VERTICAL BUSES
    lowest = centres[0] - third - 160
    for net, upper in ((vin, top_straps[vin] + 115), (outp, high_via + 160),
                       (outn, high_via + 160)):
        add_box(cell, layout, MET1, bus_x[net] - BUS // 2, lowest, bus_x[net] + BUS // 2, upper)
    add_box(cell, layout, MET1, nbias_x - BUS // 2, low_via - 160,
            nbias_x + BUS // 2, top_straps[nbias] + 115)
    add_via(cell, layout, nbias_x, low_via)
    add_box(cell, layout, MET2, nbias_x - 160, 300, nbias_x + 160, low_via)
    pin(cell, layout, pins, nbias, nbias_x, 300)

    # NMOS GUARD RING
    tap_ring(cell, layout, db.Box(ring_left, ring_left, ring_right, ring_top), PSDM)
    x = (pair_left + pair_right) // 2 // 5 * 5
    for dx in (-230, 230):
        add_via(cell, layout, x + dx, ring_left + BAND // 2)
    pin(cell, layout, pins, vss, x, 300)
    stripe = db.Box(ring_left + BAND, stripe_y - 145, ring_right - BAND, stripe_y + 145)
    for layer in (TAP, LI1):
        cell.shapes(layout.layer(*layer)).insert(stripe)
    cell.shapes(layout.layer(*PSDM)).insert(stripe.enlarged(125, 125))
    for k in range((stripe.width() - 500) // 500 + 1):
        x = stripe.left + 250 + k * 500
        add_box(cell, layout, LICON, x - 85, stripe_y - 85, x + 85, stripe_y + 85)

    # BLEED ROW
    # in its own n-well and n+ ring above the NMOS ring
    well_bottom = ring_top + 300
    nring_bottom = well_bottom + 180
    bleed_y = nring_bottom + BAND + CLEAR + bleed_cell.bbox().top
    nring_top = bleed_y + bleed_cell.bbox().top + CLEAR + BAND
    well_top = nring_top + 180
    nring_left = ring_left + 180
    dummy_left = nring_left + BAND + CLEAR
    bleed_left = dummy_left + diff_width(bleed_dummy) + DIFF_GAP
    bleed_right = bleed_left + diff_width(bleed_cell)
    nring_right = bleed_right + DIFF_GAP + diff_width(bleed_dummy) + CLEAR + BAND
    add_box(cell, layout, NWELL, nring_left - 180, well_bottom, nring_right + 180, well_top)
    line = tap_ring(cell, layout, db.Box(nring_left, nring_bottom, nring_right, nring_top), NSDM)

    bleed_row = Row(cell, layout, bleed_cell, bleed_left, bleed_y)
    bleed_dummies = [Row(cell, layout, bleed_dummy, dummy_left, bleed_y),
                     Row(cell, layout, bleed_dummy, bleed_right + DIFF_GAP, bleed_y)]
    implant = bleed_cell.bbox_per_layer(layout.layer(*PSDM))
    add_box(cell, layout, PSDM, dummy_left - 125, bleed_y + implant.bottom,
            bleed_dummies[1].right + 125, bleed_y + implant.top)
    fingers = _abba(bleed.nf)
    owners = _strip_owners(fingers, (bleed.nf // 2) % 2)

    # the output nearer the pairs' buses takes the lower track, so the risers never cross
    # MBN takes the end fingers, which evens out the drain strips of OUTP and OUTN
    devices_abba = [schematic["MBN"], schematic["MBP"]]
    half = bleed_row.strip_half // 10 * 10  # its quarters stay on the 5 nm grid
    order = sorted(range(2), key=lambda d: -bus_x[devices_abba[d].pins["D"]])
    for slot, device in enumerate(order):
        net = devices_abba[device].pins["D"]
        y = bleed_y - half // 2 + slot * half // 2
        strips = [x for x, o in zip(bleed_row.strips, owners) if o == device]
        for x in strips:
            add_via(cell, layout, x, y)
        _track(cell, layout, y, bus_x[net] - 160, bleed_row.strips[-1] + 160)
        add_via(cell, layout, bus_x[net], high_via)
        add_box(cell, layout, MET2, bus_x[net] - 160, high_via, bus_x[net] + 160, y)

    supply_y = bleed_y + half // 2
    for x in [x for x, o in zip(bleed_row.strips, owners) if o is None]:
        add_via(cell, layout, x, supply_y)
    for dummy in bleed_dummies:
        _tie_dummy(cell, layout, dummy, supply_y)
    for x in (line.left, line.right):
        add_via(cell, layout, x, supply_y)
    _track(cell, layout, supply_y, line.left - 160, line.right + 160)

    # PBIAS on the top pads, out through the top of the ring
    pads = bleed_row.top_pads
    strap_y = gate_strap(cell, layout, pads, pads[0].left, pads[-1].right)
    x = pads[len(pads) // 2].center().x
    add_via(cell, layout, x, strap_y)
    add_box(cell, layout, MET2, x - 160, strap_y, x + 160, well_top - 300)
    pin(cell, layout, pins, pbias, x, well_top - 300)

    x = (line.right - 2000) // 5 * 5
    for dx in (-230, 230):
        add_via(cell, layout, x + dx, line.top)
    pin(cell, layout, pins, vdd, x, well_top - 300)

    return Block(cell, pins)
