"""Grid routing of the top level on met3 and met4, and the cell's guard ring."""

import heapq
import itertools

import klayout.db as db

from layout.block import LI1, LICON, MCON, MET1, MET2, MET3, MET4, PSDM, TAP, VIA1, VIA2, VIA3
LABEL = {MET3: (70, 5), MET4: (71, 5)}
PIN = {MET3: (70, 16), MET4: (71, 16)}

PITCH = 900       # nm between tracks on both metals
WIDTH = 500       # wire and pad width
SPACE = 300       # met3 and met4 spacing
CUT = 200         # via2 and via3
GRID = 5          # manufacturing grid
LAYERS = (MET3, MET4)
BLOCKED = -1


class RouteError(Exception):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


def _square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


# GUARD RING

def guard_ring(cell, layout, outer, width=600):
    """Closed p+ tap ring inside the box outer, with contacts down to met1; returns a met2 pad on it."""
    def frame(box, inset, band):
        inner = box.enlarged(-inset, -inset)
        core = inner.enlarged(-band, -band)
        return db.Region(inner) - db.Region(core)

    shapes = lambda layer: cell.shapes(layout.layer(*layer))
    shapes(PSDM).insert(frame(outer, 0, width + 250))
    shapes(TAP).insert(frame(outer, 125, width))
    shapes(LI1).insert(frame(outer, 125, width))
    shapes(MET1).insert(frame(outer, 125, width))

    # contacts along each side, corners on the horizontal sides only
    ring = outer.enlarged(-125, -125)
    middle = width // 2
    for layer, size, step in ((LICON, 170, 510), (MCON, 170, 400)):
        half = size // 2
        points = []
        for y in (ring.bottom + middle, ring.top - middle):
            count = (ring.width() - 2 * middle) // step
            start = (ring.center().x - count * step // 2) // GRID * GRID
            points += [(start + k * step, y) for k in range(count + 1)]
        for x in (ring.left + middle, ring.right - middle):
            count = (ring.height() - 2 * middle - 2 * step) // step
            start = (ring.center().y - count * step // 2) // GRID * GRID
            points += [(x, start + k * step) for k in range(count + 1)]
        for x, y in points:
            shapes(layer).insert(_square(x, y, half))

    # met2 landing on the bottom side
    x, y = ring.center().x // GRID * GRID, ring.bottom + middle
    pad = _square(x, y, 400)
    shapes(MET2).insert(pad)
    for dx in (-230, 230):
        shapes(VIA1).insert(_square(x + dx, y, 75))
    return pad


# ROUTING GRID

class Grid:
    def __init__(self, area):
        self.left = area.left
        self.bottom = area.bottom
        self.columns = area.width() // PITCH + 1
        self.rows = area.height() // PITCH + 1
        self.owner = [dict(), dict()]  # per layer: (column, row) -> net or BLOCKED
        self.pads = []                 # (net, box, via2 box)
        self.nodes = {}                # net -> set of (layer, column, row)
        self.edges = {}                # net -> set of node pairs

    def point(self, column, row):
        return self.left + column * PITCH, self.bottom + row * PITCH

    def node_box(self, column, row):
        return _square(*self.point(column, row), WIDTH // 2)

    def inside(self, column, row):
        return 0 <= column < self.columns and 0 <= row < self.rows

    def free(self, layer, column, row, net):
        return self.inside(column, row) and self.owner[layer].get((column, row), net) == net

    def near(self, box, reach):
        left = max(0, (box.left - reach - self.left) // PITCH - 1)
        right = min(self.columns - 1, (box.right + reach - self.left) // PITCH + 1)
        bottom = max(0, (box.bottom - reach - self.bottom) // PITCH - 1)
        top = min(self.rows - 1, (box.top + reach - self.bottom) // PITCH + 1)
        return itertools.product(range(left, right + 1), range(bottom, top + 1))

    # pin landing

    def land(self, net, pin):
        """Put a via2 in the middle of a met2 pin and a met3 pad out to a free grid node."""
        center = db.Point(pin.center().x // GRID * GRID, pin.center().y // GRID * GRID)
        cut = _square(center.x, center.y, CUT // 2)
        column = round((center.x - self.left) / PITCH)
        row = round((center.y - self.bottom) / PITCH)
        candidates = sorted(
            ((c, r) for c in range(column - 2, column + 3) for r in range(row - 2, row + 3)
             if self.inside(c, r)),
            key=lambda node: (abs(node[0] - column) + abs(node[1] - row), node))
        for node in candidates:
            pad = self.node_box(*node) + _square(center.x, center.y, WIDTH // 2)
            if self._pad_fits(net, pad):
                self._claim(net, pad)
                self.pads.append((net, pad, cut))
                return [(0, c, r) for c, r in self.near(pad, 0)
                        if self.node_box(c, r).overlaps(pad)]
        raise RouteError(net, f"no room for a via2 on the pin at {pin} of net {net}")

    def _pad_fits(self, net, pad):
        for other, box, _ in self.pads:
            if other != net and db.Region(box).separation_check(db.Region(pad), SPACE).count():
                return False
            if other != net and box.overlaps(pad):
                return False
        for c, r in self.near(pad, 0):
            if self.node_box(c, r).overlaps(pad) and not self.free(0, c, r, net):
                return False
        return True

    def _claim(self, net, pad):
        for c, r in self.near(pad, SPACE + WIDTH):
            box = self.node_box(c, r)
            if box.overlaps(pad):
                if self.owner[0].get((c, r), net) == net:
                    self.owner[0][(c, r)] = net
            elif box.enlarged(SPACE - 1, SPACE - 1).overlaps(pad) and self.owner[0].get((c, r)) != net:
                self.owner[0][(c, r)] = BLOCKED

    # search

    def connect(self, net, terminals, edge=False):
        """Join the terminals (lists of nodes) of one net into a tree; with edge, also reach the cell's edge."""
        tree = set(terminals[0])
        edges = set()
        rest = [set(t) for t in terminals[1:]]
        while rest or edge:
            if rest:
                targets = set().union(*rest)
            else:
                targets = {(layer, c, r) for layer in (0, 1)
                           for c in range(self.columns) for r in range(self.rows)
                           if (c in (0, self.columns - 1) or r in (0, self.rows - 1))
                           and self.free(layer, c, r, net)}
            path = self._search(net, tree, targets)
            if path is None:
                raise RouteError(net, f"net {net} can't be routed")
            edges.update(zip(path, path[1:]))
            tree.update(path)
            if rest:
                reached = next(t for t in rest if path[-1] in t)
                tree.update(reached)
                rest.remove(reached)
            else:
                edge = path[-1]
                break
        for layer, c, r in tree:
            self.owner[layer][(c, r)] = net
        self.nodes[net] = tree
        self.edges[net] = edges
        return edge if edge is not True else None

    def _search(self, net, sources, targets):
        cost = {node: 0 for node in sources}
        came = {}
        queue = [(0, node) for node in sources]
        heapq.heapify(queue)
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > cost.get(node, 1 << 30):
                continue
            if node in targets and node not in sources:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, c, r = node
            steps = [((layer, c + 1, r), 1), ((layer, c - 1, r), 1),
                     ((layer, c, r + 1), 1), ((layer, c, r - 1), 1), ((1 - layer, c, r), 4)]
            for nxt, base in steps:
                nl, nc, nr = nxt
                if not self.free(nl, nc, nr, net):
                    continue
                if nl == layer:
                    across = (nc != c) if layer == 1 else (nr != r)
                    base = 4 if across else 1
                total = spent + base
                if total < cost.get(nxt, 1 << 30):
                    cost[nxt] = total
                    came[nxt] = node
                    heapq.heappush(queue, (total, nxt))
        return None

    # drawing

    def draw(self, cell, layout):
        layers = [layout.layer(*MET3), layout.layer(*MET4)]
        shapes = {}

        def add(net, layer, box):
            shapes.setdefault((net, layer), db.Region()).insert(box)

        for net, pad, cut in self.pads:
            add(net, 0, pad)
            cell.shapes(layout.layer(*VIA2)).insert(cut)
        for net, nodes in self.nodes.items():
            for layer, c, r in nodes:
                add(net, layer, self.node_box(c, r))
            for (la, ca, ra), (lb, cb, rb) in self.edges[net]:
                if la != lb:
                    cell.shapes(layout.layer(*VIA3)).insert(_square(*self.point(ca, ra), CUT // 2))
                else:
                    add(net, la, self.node_box(ca, ra) + self.node_box(cb, rb))
        # A pad that meets a wire of its own net corner to corner leaves a neck narrower than
        # the metal's width beside a notch. Filling each notch and neck of a net with the box
        # between its facing edges makes the metal solid; no other net fits in such a gap.
        for (net, layer), region in shapes.items():
            region = region.merged()
            for _ in range(4):
                gaps = list(region.notch_check(WIDTH).each()) + list(region.width_check(WIDTH).each())
                if not gaps:
                    break
                for pair in gaps:
                    # a check's edges are projections, whose ends can fall off the grid
                    box = pair.bbox()
                    region.insert(db.Box(box.left // GRID * GRID, box.bottom // GRID * GRID,
                                         -(-box.right // GRID) * GRID, -(-box.top // GRID) * GRID))
                region = region.merged()
            cell.shapes(layers[layer]).insert(region)
        for layer in layers:
            region = db.Region(cell.shapes(layer))
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(region.merged())


def route(cell, layout, area, pins, ports):
    """Route every net of pins ({net: [met2 box]}) over area; port nets also reach the edge and are labelled."""
    names = sorted(pins, key=lambda net: (-len(pins[net]), net))
    order = list(names)
    for attempt in range(len(names) + 1):
        grid = Grid(area)
        try:
            terminals = {net: [grid.land(net, pin) for pin in pins[net]] for net in order}
            ends = {}
            for net in order:
                ends[net] = grid.connect(net, terminals[net], edge=net in ports)
            break
        except RouteError as error:
            if attempt == len(names) or order[0] == error.net:
                raise
            order.remove(error.net)
            order.insert(0, error.net)
    grid.draw(cell, layout)

    for net in ports:
        layer, c, r = ends[net]
        x, y = grid.point(c, r)
        cell.shapes(layout.layer(*PIN[LAYERS[layer]])).insert(grid.node_box(c, r))
        cell.shapes(layout.layer(*LABEL[LAYERS[layer]])).insert(db.Text(net, x, y))
    return grid
