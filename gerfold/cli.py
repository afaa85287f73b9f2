"""gerfold command line."""

import argparse
import os
import shutil
import sys
import tempfile

from gerfold import benches, circuit, design, orient, xschem


def _stage(chosen, cells, staging):
    """Writes and netlists every view under staging, and checks the netlist against the cells."""
    views = os.path.join(staging, "xschem")
    xschem.write(chosen, cells, views)

    text = xschem.netlist(chosen.kit, os.path.join(views, f"{chosen.cell}.sch"),
                          os.path.join(staging, "netlist"), f"{chosen.cell}.spice")
    problems = xschem.check(text, cells)
    if problems:
        raise xschem.EmitError("the xschem netlist differs from the cells\n" + "\n".join(problems[:20]))

    for bench in ("crossing", "bandwidth"):
        xschem.netlist(chosen.kit, os.path.join(views, f"tb_{bench}.sch"), views,
                       f"tb_{bench}.spice", settings=xschem.VIEW_SETTINGS)
    benches.write(chosen, os.path.join(staging, "benches"))


def emit(args):
    chosen = design.load(args.design)
    cells = circuit.cells(chosen)

    # Everything is written to a scratch folder first, so a failed run leaves the build
    # folder as it was. The netlists' path comments are turned to the build folder.
    with tempfile.TemporaryDirectory(prefix="gerfold-") as scratch:
        staging = os.path.realpath(scratch)
        try:
            _stage(chosen, cells, staging)
        except xschem.EmitError as error:
            print(f"gerfold: {error}", file=sys.stderr)
            return 1
        final = os.path.abspath(args.build)
        for folder in ("xschem", "netlist", "benches"):
            os.makedirs(os.path.join(final, folder), exist_ok=True)
            for name in sorted(os.listdir(os.path.join(staging, folder))):
                source = os.path.join(staging, folder, name)
                target = os.path.join(final, folder, name)
                if name.endswith(".spice"):
                    with open(source) as handle:
                        text = handle.read().replace(staging, final)
                    with open(target, "w") as handle:
                        handle.write(text)
                else:
                    shutil.copyfile(source, target)
                print(f"wrote {os.path.join(args.build, folder, name)}")
    return 0


def orient_netlist(args):
    try:
        with open(args.extracted) as handle:
            extracted = handle.read()
        with open(args.schematic) as handle:
            schematic = handle.read()
    except OSError as error:
        raise orient.OrientError(str(error))
    text, swapped = orient.orient(extracted, schematic, args.cell)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output} ({swapped} devices turned)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gerfold")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("emit", help="write the schematics, netlists and benches of a design")
    p.add_argument("design", nargs="?", default="designs/fold_slice.toml")
    p.add_argument("--build", default="build")
    p.set_defaults(run=emit)
    p = sub.add_parser("orient", help="turn the MOS devices of an extracted netlist to the schematic's drains")
    p.add_argument("extracted")
    p.add_argument("schematic")
    p.add_argument("--cell", default="fold_slice")
    p.add_argument("-o", "--output", required=True)
    p.set_defaults(run=orient_netlist)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, orient.OrientError) as error:
        print(f"gerfold: {error}", file=sys.stderr)
        return 1
