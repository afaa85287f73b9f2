"""Record the block and top cell sizes of a built slice for tests/test_area.py."""

import argparse
import json
import shlex

import klayout.db as db


def measure(gds):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    blocks = {}
    for instance in top.each_inst():
        box = instance.cell.dbbox()
        blocks[instance.cell.name] = [round(box.width(), 3), round(box.height(), 3)]
    if not blocks:
        raise SystemExit(f"{gds}: the top cell {top.name} places no blocks")
    box = top.dbbox()
    return top.name, [round(box.width(), 3), round(box.height(), 3)], blocks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--built-by", required=True, help="the command that built the GDS")
    options = parser.parse_args()

    cell, size, blocks = measure(options.gds)
    record = {
        "generated": "by tests/cases/area_record.py, do not edit",
        "recorded_by": shlex.join(["python3", "tests/cases/area_record.py", options.design,
                                   options.gds, options.output]),
        "built_by": options.built_by,
        "design": options.design,
        "cell": cell,
        "size": size,
        "blocks": dict(sorted(blocks.items())),
    }
    with open(options.output, "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")


if __name__ == "__main__":
    main()
