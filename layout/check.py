"""Guard rings and pair row dummies of the built slice, checked on its GDS."""

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from layout.block import (DIFF, LI1, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL,
                          POLY, PSDM, RPM, TAP, VIA1, VIA2, VIA3)

LABELS = {metal: ((metal[0], 5), (metal[0], 16)) for metal in (LI1, MET1, MET2, MET3, MET4)}
STACK = ((LICON, LI1), (LI1, MCON), (MCON, MET1), (MET1, VIA1), (VIA1, MET2), (MET2, VIA2),
         (VIA2, MET3), (MET3, VIA3), (VIA3, MET4))
SUPPLY = {"p+": "VSS", "n+": "VDD"}
RING_OF = {"nmos": "p+", "pmos": "n+", "res": "p+"}
ROW_GAP = 3000     # nm of diffusion gap that still joins two devices into one row


class CheckError(Exception):
    """The check can't run on this file."""


@dataclass
class Ring:
    polygon: db.Polygon
    implant: str                 # p+, n+ or ?
    holes: db.Region
    net: object = None
    labels: set = field(default_factory=set)
    contacts: tuple = (0, 0)     # licon, mcon
    outer: bool = False
    rings: int = 0               # closed rings in its holes
    stray: int = 0               # devices in its box but in none of its holes
    devices: Counter = field(default_factory=Counter)
    problems: list = field(default_factory=list)

    @property
    def closed(self):
        return self.polygon.holes() > 0

    @property
    def box(self):
        return self.polygon.bbox()


@dataclass
class Device:
    kind: str                    # nmos, pmos or res
    box: db.Box
    gate: db.Box = None
    lvt: bool = False
    nets: dict = field(default_factory=dict)  # terminal -> net


# READING

def read_top(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"not a readable layout ({reason})")
    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{len(tops)} top cells ({names}), expected one")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


# EXTRACTION

class Extraction:
    """KLayout's devices and nets of the flattened top cell."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        specs = dict.fromkeys((NWELL, DIFF, TAP, POLY, RPM) + sum(STACK, ()))
        self.layers = layers = {spec: l2n.make_layer(layout.layer(*spec), "%d/%d" % spec)
                                for spec in specs}
        self._flat, self._labels = {}, {}

        # MOS devices
        # Take the resistor bodies out of the poly, or every resistor would short its two heads.
        poly = layers[POLY] - layers[RPM]
        gate = layers[DIFF] & poly
        gates = {"nmos": gate - layers[NWELL], "pmos": gate & layers[NWELL]}
        drains = {"nmos": layers[DIFF] - layers[NWELL] - gate,
                  "pmos": (layers[DIFF] & layers[NWELL]) - gate}
        for name, region in (("poly", poly), ("nsd", drains["nmos"]), ("psd", drains["pmos"])):
            l2n.register(region, name)
        for kind in ("nmos", "pmos"):
            extractor = db.DeviceExtractorMOS3Transistor(kind.upper())
            l2n.extract_devices(extractor, {"SD": drains[kind], "G": gates[kind], "P": poly})

        # connectivity
        for region in (drains["nmos"], drains["pmos"], layers[TAP], poly):
            l2n.connect(region)
            l2n.connect(region, layers[LICON])
        for lower, upper in STACK:
            l2n.connect(layers[lower])
            l2n.connect(layers[upper])
            l2n.connect(layers[lower], layers[upper])
        self.texts = []
        for metal, labels in LABELS.items():
            for spec in labels:
                texts = l2n.make_text_layer(layout.layer(*spec), "%d/%d text" % spec)
                l2n.connect(layers[metal], texts)
                self.texts.append(texts)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)

    def flat(self, spec):
        if spec not in self._flat:
            self._flat[spec] = db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec)))
        return self._flat[spec]

    def labels(self, net):
        """Label texts on the metal of a net."""
        if net is None:
            return set()
        if net.cluster_id not in self._labels:
            found = set()
            for texts in self.texts:
                layer = self.l2n.layer_of(texts)
                found.update(text.string for text in self.l2n.texts_of_net(net, layer, True).each())
            self._labels[net.cluster_id] = found
        return self._labels[net.cluster_id]

    def name(self, net):
        if net is None:
            return "open"
        return ",".join(sorted(self.labels(net))) or net.expanded_name()

    def devices(self):
        internal = self.l2n.internal_layout()
        found = []
        for device in self.circuit.each_device():
            abstract = internal.cell(device.device_abstract.cell_index())
            centre = device.trans.disp
            half_l, half_w = device.parameter("L") / 2, device.parameter("W") / 2
            terminals = device.device_class().terminal_definitions()
            found.append(Device(
                device.device_class().name.lower(),
                (device.trans * abstract.dbbox()).to_itype(self.dbu),
                db.DBox(centre.x - half_l, centre.y - half_w,
                        centre.x + half_l, centre.y + half_w).to_itype(self.dbu),
                nets={t.name: device.net_for_terminal(t.id()) for t in terminals}))

        # lvt gates
        gates = db.Region([device.gate for device in found])
        gates.merged_semantics = False
        under = {polygon.bbox() for polygon in gates.overlapping(self.flat(LVTN)).each()}
        for device in found:
            device.lvt = device.kind == "nmos" and device.gate in under

        # resistor bodies
        bodies = (self.flat(POLY) & self.flat(RPM)).merged()
        found += [Device("res", polygon.bbox()) for polygon in bodies.each()]
        return found


# RINGS

def hole_polygons(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def interior_point(polygon):
    piece = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in piece) // len(piece), sum(p.y for p in piece) // len(piece))


def sides(polygon):
    """The four sides of a ring along its hull, corners left out."""
    hull = polygon.bbox()
    holes = [hole.bbox() for hole in hole_polygons(polygon)]
    left, right = min(h.left for h in holes), max(h.right for h in holes)
    bottom, top = min(h.bottom for h in holes), max(h.top for h in holes)
    return {"bottom": db.Box(left, hull.bottom, right, bottom),
            "top": db.Box(left, top, right, hull.top),
            "left": db.Box(hull.left, bottom, left, top),
            "right": db.Box(right, bottom, hull.right, top)}


def find_rings(extraction):
    """Every merged tap polygon, closed or not, with its implant, net and contacts."""
    taps = extraction.flat(TAP).merged()
    if taps.is_empty():
        raise CheckError(f"no guard ring, no tap (%d/%d) in {extraction.top.name}" % TAP)
    licon = extraction.flat(LICON) & taps
    mcon = extraction.flat(MCON) & taps & extraction.flat(MET1)

    rings = []
    for polygon in taps.each():
        region = db.Region(polygon)
        implants = [name for name, spec in (("p+", PSDM), ("n+", NSDM))
                    if not region.overlapping(extraction.flat(spec)).is_empty()]
        ring = Ring(polygon, implants[0] if len(implants) == 1 else "?",
                    db.Region(hole_polygons(polygon)))
        ring.net = extraction.l2n.probe_net(extraction.layers[TAP], interior_point(polygon))
        ring.labels = extraction.labels(ring.net)
        rings.append(ring)

        # implant and tie
        if ring.implant == "?":
            ring.problems.append("tap under both psdm and nsdm" if implants
                                 else "tap under neither psdm nor nsdm")
            continue
        if ring.implant == "n+" and not (region - extraction.flat(NWELL)).is_empty():
            ring.problems.append("n+ tap outside the n-well")
        supply = SUPPLY[ring.implant]
        if not ring.labels:
            ring.problems.append(f"no {supply} label on its net")
        elif ring.labels != {supply}:
            ring.problems.append(f"its net carries {', '.join(sorted(ring.labels))}, "
                                 f"not {supply} alone")
        if not ring.closed:
            continue

        # contacts on every side
        cuts = licon.overlapping(region)
        stacks = db.Region()
        if ring.net is not None:
            wired = extraction.l2n.shapes_of_net(ring.net, extraction.layers[MCON], True)
            stacks = mcon.overlapping(region) & wired
        ring.contacts = (cuts.count(), stacks.count())
        for side, band in sides(polygon).items():
            band = db.Region(band)
            missing = [name for name, found in (("licon", cuts), ("mcon to met1", stacks))
                       if found.overlapping(band).is_empty()]
            if missing:
                ring.problems.append(f"no {' or '.join(missing)} on the {side} side")
    return rings


def nest(extraction, rings):
    """Count the rings in every ring and find the one round the whole cell."""
    closed = [ring for ring in rings if ring.closed]
    outlines = db.Region([ring.polygon for ring in closed])
    outlines.merged_semantics = False
    for ring in closed:
        ring.rings = outlines.inside(ring.holes).count()

    # the largest tap must hold all diff, poly and the other taps
    largest = max(rings, key=lambda ring: ring.box.area())
    rest = extraction.flat(DIFF) + extraction.flat(POLY) + extraction.flat(TAP)
    rest -= db.Region(largest.polygon)
    inner = largest.holes if largest.closed else db.Region(largest.box)
    if not (rest - inner).is_empty():
        return "no p+ ring round the whole cell"
    largest.outer = True
    if largest.implant != "p+":
        largest.problems.append(f"the ring round the cell is {largest.implant}, not p+")
    return None


def enclose(rings, devices):
    """Count each device in its innermost closed ring; return those without a ring of their own."""
    boxes = db.Region([device.box for device in devices])
    boxes.merged_semantics = False
    held, stray = {}, set()
    for ring in rings:
        inside = {polygon.bbox() for polygon in boxes.inside(ring.holes).each()}
        for box in inside:
            held.setdefault(box, []).append(ring)

        # devices within the box of a tap but in none of its holes
        outside = {polygon.bbox() for polygon in boxes.inside(db.Region(ring.box)).each()} - inside
        stray.update(outside)
        ring.stray = len(outside)
        if ring.stray and ring.closed:
            ring.problems.insert(0, f"open, {ring.stray} devices inside are in none of its holes")
        elif ring.stray:
            ring.problems.insert(0, "open, its tap has no hole")

    failing = {}
    for device in devices:
        around = sorted(held.get(device.box, []), key=lambda ring: ring.box.area())
        wanted = RING_OF[device.kind]
        local = around and not around[0].rings
        if local and around[0].implant == wanted:
            around[0].devices[device.kind] += 1
            continue
        if local:
            reason = f"in a ring of {around[0].implant} tap, not {wanted}"
        elif around:
            reason = f"in no {wanted} ring of their own, only in a ring round other rings"
        else:
            reason = f"in no closed {wanted} ring"
        if device.box in stray:
            reason += ", the tap round them is open"
        failing.setdefault((device.kind, reason), []).append(device)
    return failing


# ROWS

def find_rows(devices):
    """lvt devices at one gate y, split where two neighbours are more than ROW_GAP apart."""
    lines = {}
    for device in devices:
        if device.lvt:
            lines.setdefault(device.gate.center().y, []).append(device)
    rows = []
    for y in sorted(lines):
        members = sorted(lines[y], key=lambda device: device.box.left)
        rows.append(members[:1])
        for device in members[1:]:
            if device.box.left - rows[-1][-1].box.right > ROW_GAP:
                rows.append([])
            rows[-1].append(device)
    return rows


def check_row(extraction, row):
    """Dummies at the two ends of a row, and what is wrong with it."""
    if len(row) < 2:
        return 0, ["a single device, no dummies round it"]
    dummies, problems = 0, []
    for end, device in (("left", row[0]), ("right", row[-1])):
        untied = sorted((terminal, net) for terminal, net in device.nets.items()
                        if extraction.labels(net) != {"VSS"})
        if not untied:
            dummies += 1
            continue
        centre = device.gate.center().to_dtype(extraction.dbu)
        nets = ", ".join(f"{terminal} on {extraction.name(net)}" for terminal, net in untied)
        problems.append(f"no VSS dummy at the {end} end (the device at {centre} has {nets})")
    return dummies, problems


# REPORT

def line(kind, box, net, count, detail, problems, dbu):
    verdict = "FAIL " + "; ".join(problems) if problems else "ok"
    print(f"{kind:14} {str(box.to_dtype(dbu)):34} {net:6} {count:22} {detail:14} {verdict}")
    return bool(problems)


def check(path):
    """Print the report on the GDS at path; return the number of failing lines."""
    layout, top = read_top(path)
    extraction = Extraction(layout, top)
    dbu = extraction.dbu
    devices = extraction.devices()
    rings = find_rings(extraction)
    rows = find_rows(devices)
    if not rows:
        raise CheckError(f"no pair row, no nfet under lvtn (%d/%d) in {top.name}" % LVTN)
    missing_outer = nest(extraction, rings)
    failing = enclose(rings, devices)
    failures = 0

    # rings
    for ring in sorted(rings, key=lambda ring: (ring.box.bottom, ring.box.left)):
        if not (ring.closed or ring.outer or ring.stray):
            continue
        kind = f"ring {ring.implant}" + (" outer" if ring.outer else "")
        net = extraction.name(ring.net)
        contacts = "licon %d mcon %d" % ring.contacts if ring.closed else "-"
        held = [f"rings {ring.rings}"] if ring.rings else []
        held += [f"{name} {count}" for name, count in sorted(ring.devices.items())]
        failures += line(kind, ring.box, net, contacts, " ".join(held) or "-",
                         ring.problems, dbu)
    if missing_outer:
        failures += line("ring p+ outer", top.bbox(), "-", "-", "-", [missing_outer], dbu)

    # devices without a ring of their own
    for (kind, reason), group in sorted(failing.items()):
        box = db.Box()
        for device in group:
            box += device.box
        failures += line(kind, box, "-", f"{len(group)} devices", "-", [reason], dbu)

    # rows
    for row in rows:
        dummies, problems = check_row(extraction, row)
        box = db.Box(row[0].box.left, row[0].gate.bottom, row[-1].box.right, row[0].gate.top)
        failures += line("row lvt", box, "VSS" if dummies else "-", f"{len(row)} devices",
                         f"dummies {dummies}", problems, dbu)

    closed = sum(1 for ring in rings if ring.closed)
    verdict = f"FAIL, {failures} failing" if failures else "pass"
    print(f"{top.name}: closed rings {closed}, pair rows {len(rows)}, devices {len(devices)}: "
          f"{verdict}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the guard rings and the pair row dummies of a built slice.")
    parser.add_argument("gds")
    options = parser.parse_args(argv)
    try:
        failures = check(options.gds)
    except CheckError as error:
        print(f"layout check: {options.gds}: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
