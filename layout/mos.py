import os
import subprocess
import tempfile

import klayout.db as db

from layout.block import Block, MCON, MET1, MET2, VIA1

TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "mos_devices.tcl")

# Ring and terminal geometry of a generated device with guard 1, in nm from its centre.
RING_WIDTH = 170
VIA = 150
VIA_PAD = 320  # met1 and met2 around a via1, 85 nm each side


def um(value):
    return int(round(value * 1000))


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


def device_name(prefix, mos):
    return f"{prefix}_w{mos.finger_w:g}_l{mos.l:g}_nf{mos.nf}".replace(".", "p")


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


def metal_ring(cell, layout, left, bottom, right, top):
    """mcon and met1 over a generator's li guard ring, given by its tap centre line."""
    half = 145
    for x0, y0, x1, y1 in ((left, bottom, right, bottom), (left, top, right, top),
                           (left, bottom, left, top), (right, bottom, right, top)):
        add_box(cell, layout, MET1, min(x0, x1) - half, min(y0, y1) - half,
                max(x0, x1) + half, max(y0, y1) + half)
        # vertical sides keep clear of the corner contacts of the horizontal ones
        length = max(x1 - x0, y1 - y0)
        first = 200 if y0 == y1 else 500
        count = (length - 2 * first) // 500
        for k in range(count + 1):
            step = first + k * 500
            cx = x0 + step if y0 == y1 else x0
            cy = y0 + step if x0 == x1 else y0
            add_box(cell, layout, MCON, cx - 85, cy - 85, cx + 85, cy + 85)


class Placed:
    """A generated single-finger device with guard ring, placed at (x, y)."""

    def __init__(self, top, layout, cell, x, y, mos):
        self.x, self.y = x, y
        self.half_w = um(mos.w) // 2
        self.half_l = um(mos.l) // 2
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        ring = cell.bbox_per_layer(layout.layer(65, 44))
        self.ring_x = ring.right - RING_WIDTH // 2  # tap centre line
        self.ring_y = ring.top - RING_WIDTH // 2
        strips = [s.bbox() for s in cell.shapes(layout.layer(*MET1)).each()]
        gates = [b for b in strips if b.width() > b.height() and b.center().y > 0]
        drains = [b for b in strips if b.height() > b.width() and b.center().x < 0]
        sources = [b for b in strips if b.height() > b.width() and b.center().x > 0]
        self.gate_top_y = y + gates[0].center().y
        self.gate_half = gates[0].height() // 2
        self.drain_x = x + drains[0].center().x
        self.source_x = x + sources[0].center().x
        self.strip_top = y + drains[0].top


def bias_block(layout, chosen, devices):
    entries = []
    for prefix, mos in (("bias_n", chosen.nref), ("bias_ns", chosen.nsink), ("bias_p", chosen.pref)):
        if mos.nf != 1:
            raise ValueError(f"bias devices are drawn with one finger, {prefix} has nf {mos.nf}")
        settings = {"w": mos.w, "l": mos.l, "nf": 1, "guard": 1, "full_metal": 1}
        entries.append((device_name(prefix, mos), mos.model, settings))
    generate(devices, entries)
    nref_cell, nsink_cell, pref_cell = (read_device(layout, devices, e[0]) for e in entries)

    cell = layout.create_cell("bias")

    # NMOS pair shares one side of its guard rings
    nref = Placed(cell, layout, nref_cell, 0, 0, chosen.nref)
    tap = layout.layer(65, 44)
    nsink_x = nref.ring_x - nsink_cell.bbox_per_layer(tap).left - RING_WIDTH // 2
    nsink = Placed(cell, layout, nsink_cell, nsink_x, 0, chosen.nsink)
    for device in (nref, nsink):
        metal_ring(cell, layout, device.x - device.ring_x, device.y - device.ring_y,
                   device.x + device.ring_x, device.y + device.ring_y)

    # PMOS in its own well and n+ ring
    pref_x = nsink.x + nsink_cell.bbox().right - pref_cell.bbox().left + 1000
    pref = Placed(cell, layout, pref_cell, pref_x, 0, chosen.pref)
    metal_ring(cell, layout, pref.x - pref.ring_x, pref.y - pref.ring_y,
               pref.x + pref.ring_x, pref.y + pref.ring_y)

    # diode connections on met1
    for device in (nref, pref):
        add_box(cell, layout, MET1, device.drain_x - 115, device.strip_top - 200,
                device.x - device.half_l + 20, device.gate_top_y + device.gate_half)

    # sources to rings
    for device in (nref, nsink, pref):
        add_box(cell, layout, MET1, device.source_x - 115, device.y - 250,
                device.x + device.ring_x, device.y + 250)

    pins = {}

    # IBIAS along the NMOS gates
    y = nref.gate_top_y
    add_via(cell, layout, nref.x, y)
    add_via(cell, layout, nsink.x, y)
    add_box(cell, layout, MET2, nref.x - 300, y - 300, nsink.x + 160, y + 300)
    pins["IBIAS"] = [db.Box(nref.x - 300, y - 300, nref.x + 300, y + 300)]

    # PBIAS from the sink drain to the PMOS drain
    y = nsink.y - 1000
    add_via(cell, layout, nsink.drain_x, y)
    add_via(cell, layout, pref.drain_x, y)
    add_box(cell, layout, MET2, nsink.drain_x - 300, y - 300, pref.drain_x + 160, y + 300)
    pins["PBIAS"] = [db.Box(pref.drain_x - 600, y - 300, pref.drain_x, y + 300)]

    # supply pins over the rings
    for net, device, x in (("VSS", nref, nref.x - nref.ring_x), ("VDD", pref, pref.x + pref.ring_x)):
        add_via(cell, layout, x, device.y)
        add_box(cell, layout, MET2, x - 300, device.y - 300, x + 300, device.y + 300)
        pins[net] = [db.Box(x - 300, device.y - 300, x + 300, device.y + 300)]

    return Block(cell, pins)


def folder_block(layout, chosen, devices):
    raise NotImplementedError("folder_core is not drawn yet")
