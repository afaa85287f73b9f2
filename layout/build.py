import argparse
import os
import time

import klayout.db as db

from gerfold import circuit, design
from layout import limits, route

# met2 pin and label layers, for a block written on its own
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)

GAP = 2000         # between block bounding boxes
RING_GAP = 1000    # from the blocks to the guard ring
RING = 600


# BLOCKS

def draw_blocks(layout, chosen, devices):
    from layout import bias, mos, resistors
    return {
        "ladder": [(resistors.ladder_block(layout, chosen, devices), {})],
        "folder": [(mos.folder_block(layout, chosen, devices), {}),
                   (resistors.load_block(layout, chosen, devices), {})],
        "interpolator": [(resistors.interpolator_block(layout, chosen, devices), {})],
        "bias": [(bias.bias_block(layout, chosen, devices), {})],
    }


def pieces(chosen, blocks):
    """(instance name, block, {block pin: top net}) for every block placed."""
    schematic = {cell.name: cell for cell in circuit.cells(chosen)}
    found = []
    for instance in circuit.top(chosen).instances:
        ports = dict(zip(schematic[instance.cell].ports, instance.nets))
        for number, (block, rename) in enumerate(blocks[instance.cell]):
            nets = {pin: ports[rename.get(pin, pin)] for pin in block.pins}
            found.append((f"{instance.name}_{number}", block, nets))
    return found


# PLACEMENT

def _partitions(items):
    """Every split of items into unordered groups."""
    if not items:
        yield []
        return
    first, rest = items[0], items[1:]
    for split in _partitions(rest):
        yield [[first]] + split
        for k in range(len(split)):
            yield split[:k] + [[first] + split[k]] + split[k + 1:]


def _stack(sizes, rows):
    """Stack rows of blocks bottom up, each row centred; returns {index: (x, y)} and the overall size."""
    widths = [sum(sizes[i][0] for i in row) + GAP * (len(row) - 1) for row in rows]
    width = max(widths)
    places, y = {}, 0
    for row, row_width in zip(rows, widths):
        x = (width - row_width) // 2
        height = max(sizes[i][1] for i in row)
        for i in row:
            places[i] = (x, y + (height - sizes[i][1]) // 2)
            x += sizes[i][0] + GAP
        y += height + GAP
    return places, (width, y - GAP)


def place(found):
    """Split the blocks into rows with the smallest bounding box.

    Rows run from folder A at the bottom to folder B at the top, with the ladder between them,
    so the tap and output nets stay short. Within a row the blocks keep the order of found.
    """
    sizes = [(block.cell.bbox().width(), block.cell.bbox().height()) for _, block, _ in found]
    names = [name for name, _, _ in found]

    def rank(row):
        heights = [0 if names[i].startswith("XFA") else 3 if names[i].startswith("XFB") else 1.5
                   for i in row]
        return sum(heights) / len(heights)

    best = None
    for split in _partitions(list(range(len(found)))):
        rows = sorted((sorted(row) for row in split), key=lambda row: (rank(row), row))
        places, (width, height) = _stack(sizes, rows)
        if max(width, height) > 2.5 * min(width, height):
            continue
        key = (width * height, len(rows))
        if best is None or key < best[0]:
            best = (key, places, (width, height))
    return best[1], best[2]


# TOP CELL

def _even(value):
    return -(-value // 10) * 10


def build(layout, chosen, blocks):
    found = pieces(chosen, blocks)
    places, (width, height) = place(found)

    top = layout.create_cell(chosen.cell)
    margin = RING_GAP + RING + 125
    pins = {}
    for index, (name, block, nets) in enumerate(found):
        box = block.cell.bbox()
        x, y = (value // 10 * 10 for value in places[index])
        # folder B and its loads are mirrored to face folder A across the ladder
        mirror = name.startswith("XFB")
        if mirror:
            trans = db.Trans(db.Trans.M90, margin + x + box.right, margin + y - box.bottom)
        else:
            trans = db.Trans(margin + x - box.left, margin + y - box.bottom)
        if any(value % route.GRID for value in (box.left, box.right, box.bottom)):
            raise SystemExit(f"{name}: the bounding box of {block.cell.name} is off the 5 nm grid")
        top.insert(db.CellInstArray(block.cell.cell_index(), trans))
        for pin, boxes in block.pins.items():
            pins.setdefault(nets[pin], []).extend(trans * b for b in boxes)

    outer = db.Box(0, 0, _even(width + 2 * margin), _even(height + 2 * margin))
    pins.setdefault("VSS", []).append(route.guard_ring(top, layout, outer))

    area = outer.enlarged(-RING // 2, -RING // 2)
    missing = set(circuit.top(chosen).nets()) - set(pins)
    if missing:
        raise SystemExit(f"no block pin carries the nets {', '.join(sorted(missing))}")
    route.route(top, layout, area, pins, list(circuit.TOP_PORTS))
    build.pins = pins
    return top


def bias_alone(chosen, devices, gds):
    """The bias block as a cell of its own, every port labelled on its met2 pin."""
    from layout import bias
    layout = db.Layout()
    layout.dbu = 0.001
    block = bias.bias_block(layout, chosen, devices)
    for net in circuit.BIAS_PORTS:
        pin = block.box(net)
        block.cell.shapes(layout.layer(*MET2_PIN)).insert(pin)
        block.cell.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(net, pin.center().x, pin.center().y))
    saving = db.SaveLayoutOptions()
    saving.select_cell(block.cell.cell_index())
    layout.write(gds, saving)
    return block.cell.dbbox()


def main():
    parser = argparse.ArgumentParser(description="Draw the fold_slice layout.")
    parser.add_argument("design")
    parser.add_argument("gds")
    parser.add_argument("--devices", default=os.environ.get("GERFOLD_DEVICES", "build/layout/devices"))
    parser.add_argument("--bias", metavar="GDS", help="also write the bias cell on its own")
    options = parser.parse_args()

    started = time.time()
    try:
        chosen = design.load(options.design)
        limits.refuse(chosen)
    except (design.DesignError, limits.LimitError) as error:
        # an older layout left beside a refused design would be taken for its layout
        for path in (options.gds, options.bias):
            if path and os.path.exists(path):
                os.remove(path)
        raise SystemExit(f"{options.design}: not drawn\n{error}")
    devices = os.path.abspath(options.devices)
    os.makedirs(devices, exist_ok=True)
    os.environ["GERFOLD_DEVICES"] = devices

    layout = db.Layout()
    layout.dbu = 0.001
    top = build(layout, chosen, draw_blocks(layout, chosen, devices))

    os.makedirs(os.path.dirname(os.path.abspath(options.gds)), exist_ok=True)
    saving = db.SaveLayoutOptions()
    saving.select_cell(top.cell_index())
    layout.write(options.gds, saving)
    box = top.dbbox()
    print(f"{options.gds}: {top.name} {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, {time.time() - started:.0f} s")

    if options.bias:
        os.makedirs(os.path.dirname(os.path.abspath(options.bias)), exist_ok=True)
        box = bias_alone(chosen, devices, options.bias)
        print(f"{options.bias}: bias {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
