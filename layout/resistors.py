import klayout.db as db

from gerfold import circuit
from layout.block import Block, LI1, LICON, MCON, MET1, MET2, NPC, POLY, PSDM, RPM, TAP, VIA1
from layout.mos import generate, read_device

# Spacings in nm. Resistor to resistor is 0.21 um in both decks, but poly.9 of the
# rule document asks 0.48 um and the kit's generator keeps 0.48 um in its own arrays.
RES_SPACE = 480
ROW_SPACE = 520           # the generator's end to end space
RING_SPACE = 480          # resistor poly to the guard ring tap
RING_WIDTH = 410          # tap, li1 and met1 of the guard ring
SELECT = 125              # psdm beyond the ring tap
CUT = 170                 # licon and mcon
VIA = 150
TRACK = 230               # met1 over an mcon
PAD = 320                 # met1 and met2 around a via1
LINE = 300                # met2 from a via1 to a pin
PIN = 600
SPACE = 140               # met1 and met2
PIN_GAP = 1100            # between pins on one edge, so the top level can land via2 pads
TRACK_PITCH = 370

TOP, BOTTOM = 1, -1


def _box(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


class Unit:
    """The generated unit resistor: one straight body with li1 heads."""

    def __init__(self, layout, chosen, devices):
        name = f"res_{chosen.unit_model[-4:]}_l{chosen.unit_l:g}".replace(".", "p")
        settings = {"w": chosen.unit_w, "l": chosen.unit_l, "nx": 1, "m": 1, "guard": 0, "vias": 0}
        generate(devices, [(name, chosen.unit_model, settings)])
        self.cell = read_device(layout, devices, name)
        poly = self.cell.bbox_per_layer(layout.layer(*POLY))
        heads = [s.bbox() for s in self.cell.shapes(layout.layer(*LI1)).each()]
        self.half_w = poly.right
        self.half_l = poly.top
        self.head_in = max(heads, key=lambda b: b.top).bottom
        self.pitch_x = 2 * self.half_w + RES_SPACE
        self.pitch_y = 2 * self.half_l + ROW_SPACE
        first = self.head_in + 200
        count = (self.half_l - 110 - first) // TRACK_PITCH + 1
        self.offsets = [first + k * TRACK_PITCH for k in range(count)]


class _Sets:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


class Array:
    """Rows of unit resistors in a p+ guard ring, wired on li1 and met1, pinned on met2.

    Every slot holds a unit. A slot without nets is a dummy with both heads on VSS.
    Heads that face each other across a gap and carry one net are joined on li1.
    """

    def __init__(self, layout, name, unit, rows, columns):
        self.layout, self.unit = layout, unit
        self.cell = layout.create_cell(name)
        self.rows, self.columns = rows, columns
        self.heads = {}
        self.shapes = {MET1: [], MET2: []}
        self.pin_boxes = []
        self.pins = {}
        self.joined = _Sets()

        # outline
        u = unit
        self.poly = db.Box(-u.half_w, -u.half_l, self.x(columns - 1) + u.half_w, self.y(rows - 1) + u.half_l)
        self.ring_in = self.poly.enlarged(RING_SPACE, RING_SPACE)
        self.ring_out = self.ring_in.enlarged(RING_WIDTH, RING_WIDTH)
        self.outline = self.ring_out.enlarged(SELECT, SELECT)

    def x(self, column):
        return column * self.unit.pitch_x

    def y(self, row):
        return row * self.unit.pitch_y

    def place(self, row, column, top, bottom):
        self.heads[(row, column, TOP)] = top
        self.heads[(row, column, BOTTOM)] = bottom

    def net(self, row, column, side):
        return self.heads.get((row, column, side), "VSS")

    def head_box(self, row, column, side):
        u = self.unit
        inner, outer = self.y(row) + side * u.head_in, self.y(row) + side * u.half_l
        return db.Box(self.x(column) - u.half_w, min(inner, outer), self.x(column) + u.half_w, max(inner, outer))

    def add(self, layer, box):
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    # DRAWING

    def draw(self, pins):
        self.draw_units()
        self.draw_ring()
        self.draw_li()
        self.draw_jumpers()
        for net in pins:
            self.draw_pin(net)
        return Block(self.cell, self.pins)

    def draw_units(self):
        index = self.unit.cell.cell_index()
        for row in range(self.rows):
            for column in range(self.columns):
                self.cell.insert(db.CellInstArray(index, db.Trans(self.x(column), self.y(row))))

        # implants merged over the whole array
        implant = self.unit.cell.bbox_per_layer(self.layout.layer(*RPM))
        self.add(RPM, db.Box(implant.left, implant.bottom, self.x(self.columns - 1) + implant.right,
                             self.y(self.rows - 1) + implant.top))
        self.add(NPC, self.poly.enlarged(95, 95))
        self.add(PSDM, self.outline)

    def draw_ring(self):
        frame = db.Region(self.ring_out) - db.Region(self.ring_in)
        for layer in (TAP, LI1, MET1):
            self.cell.shapes(self.layout.layer(*layer)).insert(frame)
        inner, outer = self.ring_in, self.ring_out
        for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                     db.Box(outer.left, inner.top, outer.right, outer.top),
                     db.Box(outer.left, outer.bottom, inner.left, outer.top),
                     db.Box(inner.right, outer.bottom, outer.right, outer.top)):
            self.shapes[MET1].append((side, "VSS"))

        # contacts on the centre line, corners on the horizontal sides only
        middle = self.ring_in.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
        for layer, step in ((LICON, 510), (MCON, 500)):
            for y in (middle.bottom, middle.top):
                count = middle.width() // step
                start = middle.center().x - count * step // 2
                for k in range(count + 1):
                    self.add(layer, _box(start + k * step, y, CUT, CUT))
            for x in (middle.left, middle.right):
                count = (middle.height() - 2 * step) // step
                start = middle.center().y - count * step // 2
                for k in range(count + 1):
                    self.add(layer, _box(x, start + k * step, CUT, CUT))

    def draw_li(self):
        for row in range(self.rows):
            for column in range(self.columns):
                for side in (TOP, BOTTOM):
                    net = self.net(row, column, side)
                    head = self.head_box(row, column, side)
                    self.joined.find((row, column, side))

                    # across the gap to the next column
                    if column + 1 < self.columns and self.net(row, column + 1, side) == net:
                        self.add(LI1, db.Box(head.right, head.bottom, head.right + RES_SPACE, head.top))
                        self.joined.join((row, column, side), (row, column + 1, side))

                    # up to the next row
                    if side == TOP and row + 1 < self.rows and self.net(row + 1, column, BOTTOM) == net:
                        self.add(LI1, db.Box(head.left, head.top, head.right, head.top + ROW_SPACE))
                        self.joined.join((row, column, side), (row + 1, column, BOTTOM))

                    if net != "VSS":
                        continue

                    # dummies to the ring
                    if column == 0:
                        self.add(LI1, db.Box(self.ring_in.left, head.bottom, head.left, head.top))
                        self.joined.join((row, column, side), "ring")
                    if column == self.columns - 1:
                        self.add(LI1, db.Box(head.right, head.bottom, self.ring_in.right, head.top))
                        self.joined.join((row, column, side), "ring")
                    if row == 0 and side == BOTTOM:
                        self.add(LI1, db.Box(head.left, self.ring_in.bottom, head.right, head.bottom))
                        self.joined.join((row, column, side), "ring")
                    if row == self.rows - 1 and side == TOP:
                        self.add(LI1, db.Box(head.left, head.top, head.right, self.ring_in.top))
                        self.joined.join((row, column, side), "ring")

    # ROUTING

    def fits(self, layer, box, net):
        """A new shape keeps its spacing to every shape it does not touch."""
        for other, owner in self.shapes[layer]:
            if other.overlaps(box) or other.touches(box):
                if owner != net:
                    return False
                continue
            if db.Region(other).separation_check(db.Region(box), SPACE).count():
                return False
        return True

    def claim(self, layer, box, net):
        self.shapes[layer].append((box, net))
        self.add(layer, box)

    def slots(self, row, side):
        return [self.y(row) + side * offset for offset in self.unit.offsets]

    def draw_jumpers(self):
        """met1 tracks join pieces of one net that li1 left apart within one row of heads."""
        groups = {}
        for key, net in self.heads.items():
            groups.setdefault(net, []).append(key)
        for net, keys in sorted(groups.items()):
            if net == "VSS":
                continue
            while len({self.joined.find(k) for k in keys}) > 1:
                pair = self._nearest_pair(keys)
                if pair is None:
                    raise ValueError(f"{self.cell.name}: net {net} has pieces in different rows of heads")
                self._jumper(net, *pair)
        floating = [k for k in self.heads if self.heads[k] == "VSS" and self.joined.find(k) != self.joined.find("ring")]
        floating += [(r, c, s) for r in range(self.rows) for c in range(self.columns) for s in (TOP, BOTTOM)
                     if (r, c, s) not in self.heads and self.joined.find((r, c, s)) != self.joined.find("ring")]
        if floating:
            raise ValueError(f"{self.cell.name}: dummy heads {floating[:4]} do not reach the ring")

    def _nearest_pair(self, keys):
        best = None
        for a in keys:
            for b in keys:
                if a[0] != b[0] or a[2] != b[2] or a[1] >= b[1]:
                    continue
                if self.joined.find(a) == self.joined.find(b):
                    continue
                if best is None or b[1] - a[1] < best[1][1] - best[0][1]:
                    best = (a, b)
        return best

    def _jumper(self, net, a, b):
        row, side = a[0], a[2]
        left, right = self.x(a[1]), self.x(b[1])
        for y in self.slots(row, side):
            track = db.Box(left - 145, y - TRACK // 2, right + 145, y + TRACK // 2)
            if self.fits(MET1, track, net):
                self.claim(MET1, track, net)
                for x in (left, right):
                    self.add(MCON, _box(x, y, CUT, CUT))
                self.joined.join(a, b)
                return
        raise ValueError(f"{self.cell.name}: no met1 track for {net} between columns {a[1]} and {b[1]}")

    # PINS

    def draw_pin(self, net):
        if net == "VSS":
            return self._ring_pin()
        keys = [k for k, n in self.heads.items() if n == net]
        if not keys:
            raise ValueError(f"{self.cell.name}: no head carries {net}")
        best = None
        for key in keys:
            for y in self.slots(key[0], key[2]):
                for route in self._routes(net, key, y):
                    if best is None or route[0] < best[0]:
                        best = route
        if best is None:
            raise ValueError(f"{self.cell.name}: no room for the pin of {net}")
        _, shapes, cuts, pin = best
        for layer, box in shapes:
            self.claim(layer, box, net)
        for layer, box in cuts:
            self.add(layer, box)
        self.pin_boxes.append(pin)
        self.pins[net] = [pin]

    def _routes(self, net, key, y):
        """Candidate routes (cost, shapes, cuts, pin) from a head at track y out to the edge."""
        x = self.x(key[1])
        edge = self.outline
        stack = [(MCON, _box(x, y, CUT, CUT)), (VIA1, _box(x, y, VIA, VIA))]
        pad = (MET1, _box(x, y, PAD, PAD))

        # straight down or up on met2
        for bottom in (True, False):
            end = edge.bottom if bottom else edge.top
            line = db.Box(x - LINE // 2, min(end, y - PAD // 2), x + LINE // 2, max(end, y + PAD // 2))
            pin = db.Box(x - PIN // 2, end if bottom else end - PIN, x + PIN // 2, end + PIN if bottom else end)
            shapes = [pad, (MET2, line), (MET2, pin)]
            if self._clear(net, shapes, pin):
                yield (abs(y - end), shapes, stack, pin)

        # along the row of heads on met1 to a via over the end dummy
        for left in (True, False):
            column = 0 if left else self.columns - 1
            via_x = self.x(column)
            end = edge.left if left else edge.right
            track = db.Box(min(x, via_x) - 145, y - TRACK // 2, max(x, via_x) + 145, y + TRACK // 2)
            line = db.Box(min(end, via_x), y - PAD // 2, max(end, via_x), y + PAD // 2) + _box(via_x, y, PAD, PAD)
            pin = db.Box(end if left else end - PIN, y - PIN // 2, end + PIN if left else end, y + PIN // 2)
            shapes = [(MET1, track), (MET1, _box(via_x, y, PAD, PAD)), (MET2, line), (MET2, pin)]
            cuts = [(MCON, _box(x, y, CUT, CUT)), (VIA1, _box(via_x, y, VIA, VIA))]
            if self._clear(net, shapes, pin):
                yield (abs(x - via_x) // 4 + abs(end - via_x) + 1000, shapes, cuts, pin)

    def _clear(self, net, shapes, pin):
        for other in self.pin_boxes:
            if other.enlarged(PIN_GAP - 1, PIN_GAP - 1).overlaps(pin):
                return False
        return all(self.fits(layer, box, net) for layer, box in shapes)

    def _ring_pin(self):
        edge = self.outline
        y = (self.ring_in.bottom + self.ring_out.bottom) // 2
        step = self.unit.pitch_x // 2
        for k in range((self.ring_out.width() - PIN) // step):
            x = self.ring_out.left + PIN // 2 + k * step
            pin = db.Box(x - PIN // 2, edge.bottom, x + PIN // 2, edge.bottom + PIN)
            if self._clear("VSS", [(MET2, pin)], pin):
                self.claim(MET2, pin, "VSS")
                for dx in (-170, 170):
                    self.add(VIA1, _box(x + dx, y, VIA, VIA))
                self.pin_boxes.append(pin)
                self.pins["VSS"] = [pin]
                return
        raise ValueError(f"{self.cell.name}: no room for the VSS pin")


def serpentine(nodes, slots):
    """Heads of the units between successive nodes, laid on the slots in order.

    Consecutive slots must sit side by side in a row, or one above the other where a
    row ends, so that every join is a short li1 strap.
    """
    heads = {}
    for k in range(len(nodes) - 1):
        row, column = slots[k]
        # a row is entered from below, then the joins alternate between top and bottom
        entry = BOTTOM if k == 0 or slots[k - 1][0] != row else -entry
        heads[(row, column, entry)] = nodes[k]
        heads[(row, column, -entry)] = nodes[k + 1]
    return heads


def chain(devices, start, first=None):
    """Nets along a string or ring of two-terminal devices, from start."""
    left = list(devices)
    nets, net = [start], start
    while left:
        found = first or next((d for d in left if net in (d.pins["P"], d.pins["M"])), None)
        first = None
        if found is None:
            break
        left.remove(found)
        net = found.pins["M"] if found.pins["P"] == net else found.pins["P"]
        nets.append(net)
    return nets


def _rows_of(rows, first, last):
    """Boustrophedon slot order over columns first..last of each row."""
    order = []
    for row in rows:
        columns = range(first, last + 1)
        order += [(row, c) for c in (columns if row % 2 == 0 else reversed(columns))]
    return order


def _shape(unit, units, aspect, halves=1):
    """Rows and an odd number of columns for a serpentine of units, near the aspect asked.

    An odd row ends on a top head right under the start of the next row. With two
    halves the rows are even too, so the first half also ends on a top head.
    """
    best = None
    for columns in range(3, units + 2, 2):
        rows = -(-units // columns)
        if halves == 2:
            rows += rows % 2
        width = (halves * columns + 2) * unit.pitch_x
        score = (rows * columns - units) * 2 + abs(width / (rows * unit.pitch_y) - aspect) * 20
        if best is None or score < best[0]:
            best = (score, rows, columns)
    return best[1], best[2]


# BLOCKS

def ladder_block(layout, chosen, devices):
    unit = Unit(layout, chosen, devices)
    cell = circuit.ladder(chosen)
    nodes = chain(cell.devices, "REFBOT")
    rows, columns = _shape(unit, len(cell.devices), 0.8)
    array = Array(layout, "res_ladder", unit, rows, columns + 2)
    array.heads.update(serpentine(nodes, _rows_of(range(rows), 1, columns)))
    return array.draw(cell.ports)


def load_block(layout, chosen, devices):
    """RLP and RLN in one row as A B B A A B B A ..., so both share one centroid."""
    unit = Unit(layout, chosen, devices)
    units = chosen.load_units
    array = Array(layout, "res_load", unit, 1, 2 * units + 2)
    columns = {"P": [], "N": []}
    for k in range(2 * units):
        columns["P" if k % 4 in (0, 3) else "N"].append(k + 1)
    for string, out in (("P", "OUTP"), ("N", "OUTN")):
        nodes = ["VDD"] + [f"RL{string}_{k}" for k in range(1, units)] + [out]
        # heads alternate, and units apart meet over a met1 jumper
        side = BOTTOM
        for k, column in enumerate(columns[string]):
            if side == BOTTOM:
                array.place(0, column, nodes[k + 1], nodes[k])
            else:
                array.place(0, column, nodes[k], nodes[k + 1])
            side = -side
    return array.draw(["VDD", "OUTP", "OUTN", "VSS"])


def interpolator_block(layout, chosen, devices):
    """The ring of eight strings in two halves, the second the first turned by 180 degrees.

    Each P string then shares its centroid with its N partner half a ring away.
    """
    unit = Unit(layout, chosen, devices)
    cell = circuit.interpolator(chosen)
    # round the ring from AP through IP, so AN comes half way
    first = next(d for d in cell.devices if d.pins["P"] == "AP")
    nodes = chain(cell.devices, "AP", first)[:-1]
    half = len(nodes) // 2
    if nodes[half] != "AN":
        raise ValueError("interpolator: AN is not half way round the ring from AP")

    rows, columns = _shape(unit, half, 1.2, halves=2)
    width = 2 * columns + 2

    array = Array(layout, "res_interpolator", unit, rows, width)
    slots = _rows_of(range(rows), 1, columns)
    array.heads.update(serpentine(nodes[:half + 1], slots))
    turned = serpentine(nodes[half:] + nodes[:1], slots)
    for (row, column, side), net in turned.items():
        array.heads[(rows - 1 - row, width - 1 - column, -side)] = net
    return array.draw(cell.ports)
