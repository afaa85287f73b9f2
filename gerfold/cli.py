"""gerfold command line."""

import argparse
import os
import sys

from gerfold import benches, circuit, design, spice


def emit(args):
    chosen = design.load(args.design)
    cells = circuit.cells(chosen)
    os.makedirs(os.path.join(args.build, "netlist"), exist_ok=True)
    path = os.path.join(args.build, "netlist", f"{chosen.cell}.spice")
    with open(path, "w") as handle:
        handle.write(spice.netlist(cells))
    print(f"wrote {path}")
    for path in benches.write(chosen, os.path.join(args.build, "benches")):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gerfold")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("emit", help="write the schematics, netlists and benches of a design")
    p.add_argument("design", nargs="?", default="designs/fold_slice.toml")
    p.add_argument("--build", default="build")
    p.set_defaults(run=emit)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except design.DesignError as error:
        print(f"gerfold: {error}", file=sys.stderr)
        return 1
