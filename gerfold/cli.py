"""gerfold command line."""

import argparse
import os
import shutil
import sys
import tempfile

from gerfold import (benches, budget, check, circuit, converter, datasheet, decompose, design, model, orient, records,
                     sizer, stress, tables, xschem)


def _stage(chosen, cells, staging):
    """Writes and netlists every view under staging, and checks the netlist against the cells."""
    views = os.path.join(staging, "xschem")
    xschem.write(chosen, cells, views)

    # the slice, and the bias cell on its own for its loop bench
    for name, held in ((chosen.cell, cells), ("bias", [c for c in cells if c.name == "bias"])):
        text = xschem.netlist(chosen.kit, os.path.join(views, f"{name}.sch"),
                              os.path.join(staging, "netlist"), f"{name}.spice")
        problems = xschem.check(text, held)
        if problems:
            raise xschem.EmitError(f"the xschem netlist of {name} differs from its cells\n"
                                   + "\n".join(problems[:20]))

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


def build_tables(args):
    try:
        tables.build(args.out, jobs=args.jobs, corners=args.corners, devices=args.devices,
                     grid=args.grid)
    except tables.TableError as error:
        print(f"gerfold: {error}", file=sys.stderr)
        return 1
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
    p = sub.add_parser("tables", help="sweep the sky130A devices into gm/ID tables")
    p.add_argument("--out", default="build/tables")
    p.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    p.add_argument("--corners", nargs="+", choices=list(tables.CORNERS))
    p.add_argument("--devices", nargs="+", choices=list(tables.DEVICES) + list(tables.RESISTORS))
    p.add_argument("--grid", default="full", choices=list(tables.GRIDS))
    p.set_defaults(run=build_tables)
    p = sub.add_parser("decompose", help="take the crossing offsets apart by device, with node impedances")
    p.add_argument("design", nargs="?", default="designs/fold_slice.toml")
    p.add_argument("--netlist", default="schematic", help="schematic, extracted or a path")
    p.add_argument("--corners", nargs="+", default=["tt"])
    p.add_argument("--slice-pos", nargs="+", type=int, default=[0, 6])
    p.add_argument("-j", "--jobs", type=int, default=0, help="ngspice runs at once (all cores)")
    p.add_argument("--out", help="JSON file of every figure")
    p.set_defaults(run=decompose.command)
    p = sub.add_parser("budget", help="evaluate the budget equations, and hold them to a decomposition")
    p.add_argument("design", nargs="?", default="designs/fold_slice.toml")
    p.add_argument("--tables", default="build/tables")
    p.add_argument("--extracted", default=budget.EXTRACTED,
                   help="netlist whose wiring and drain diffusion load the nodes, when it exists")
    p.add_argument("--no-extracted", action="store_true", help="the schematic netlist's loads only")
    p.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    p.add_argument("--slice-pos", nargs="+", type=int, default=[0])
    p.add_argument("--crossings", nargs="+", default=list(budget.HELD["crossings"]),
                   choices=list(budget.CROSSINGS))
    p.add_argument("--against", help="decomposition JSON file to hold the budget to")
    p.add_argument("--rst", help="write the agreement as a reStructuredText table")
    p.set_defaults(run=budget.command, argv=list(argv if argv is not None else sys.argv[1:]))
    p = sub.add_parser("size", help="size the slice for a specification, over the budget")
    p.add_argument("spec", nargs="?", default="specs/fold_slice.toml")
    p.add_argument("--tables", default="build/tables")
    p.add_argument("-o", "--out", default="designs/fold_slice.toml")
    p.add_argument("-j", "--jobs", type=int, default=2, help="processes for the search and the full model")
    p.add_argument("--compromise", action="store_true",
                   help="write the best sizing even when rows are missed, naming them")
    p.set_defaults(run=sizer.command, argv=list(argv if argv is not None else sys.argv[1:]))
    p = sub.add_parser("check", help="hold the design file's predictions to ngspice on the emitted netlist")
    p.add_argument("design", nargs="?", default="designs/fold_slice.toml")
    p.add_argument("--spec", default="specs/fold_slice.toml")
    p.add_argument("--netlist", default="build/netlist/fold_slice.spice")
    p.add_argument("--corners", nargs="+", help="every corner of the specification unless given")
    p.add_argument("--slice-pos", nargs="+", type=int, default=[0, 6])
    p.add_argument("--crossings", nargs="+", choices=list(budget.CROSSINGS))
    p.add_argument("--pending", default="signoff/pending", help="the list of open items")
    p.add_argument("-j", "--jobs", type=int, default=0, help="ngspice runs at once (all cores)")
    p.set_defaults(run=check.command)
    p = sub.add_parser("stress", help="run the crossing bench at the stress corners, outside CI")
    p.add_argument("--bench", default=stress.BENCH)
    p.add_argument("--netlist", default="extracted", help="extracted, schematic or a path")
    p.add_argument("--corners", nargs="+", choices=list(stress.CORNERS), default=list(stress.CORNERS))
    p.add_argument("--slice-pos", nargs="+", type=int, default=list(stress.POSITIONS))
    p.add_argument("--limits", default=stress.LIMITS)
    p.add_argument("-j", "--jobs", type=int, default=stress.JOBS, help="ngspice runs at once, 3 at most")
    p.add_argument("--timeout", type=float, default=stress.TIMEOUT, help="s, one run")
    p.add_argument("--logs", help="folder that keeps each run's deck and log")
    p.add_argument("--out", help="JSON file of the table")
    p.set_defaults(run=stress.command)
    p = sub.add_parser("model", help="fit the Verilog-A model to the extracted slice, and compare the two")
    p.add_argument("--corners", nargs="+", default=list(model.CORNERS))
    p.add_argument("--slice-pos", nargs="+", type=int, default=list(model.POSITIONS))
    p.add_argument("--netlist", default=model.EXTRACTED)
    p.add_argument("--bench", default=model.BENCH)
    p.add_argument("--slopes", default=model.SLOPES, help="the bench whose slope measures are used")
    p.add_argument("--source", default=model.SOURCE)
    p.add_argument("--limits", default=model.LIMITS)
    p.add_argument("--out", default=os.path.join(model.OUT, "fold_slice_params.spice"),
                   help="parameter file of this fit")
    p.add_argument("--committed", help="a parameter file to compare too, such as " + model.PARAMETERS)
    p.add_argument("--work", default=model.OUT, help="folder of the runs")
    p.add_argument("--rst", help="write the worst miss of each kind as a reStructuredText table")
    p.add_argument("--pending", default="signoff/pending", help="the list of open items")
    p.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    p.add_argument("--timeout", type=float, default=model.TIMEOUT, help="s, one run")
    p.set_defaults(run=model.command, argv=list(argv if argv is not None else sys.argv[1:]))
    p = sub.add_parser("datasheet", help="write the datasheet from signoff's report and the design file")
    p.add_argument("--report", default=datasheet.REPORT)
    p.add_argument("--design", default=datasheet.DESIGN)
    p.add_argument("--transfer", default=datasheet.TRANSFER, help="extracted sweep at tt, slice_pos 0")
    p.add_argument("--config", default=datasheet.CONFIG, help="signoff configuration, for the rows")
    p.add_argument("--pending", default=datasheet.PENDING, help="the list of open items")
    p.add_argument("--out", default=datasheet.OUT, help="folder of datasheet.rst and its images")
    p.set_defaults(run=datasheet.command)
    p = sub.add_parser("converter", help="INL and DNL of the converter bench, held to a second calculation")
    p.add_argument("--design", default=converter.DESIGN)
    p.add_argument("--runs", default=converter.RUNS, help="signoff's converter runs, one folder a corner")
    p.add_argument("--values", default=converter.VALUES, help="signoff's values.csv, for the slice's errors")
    p.add_argument("--corners", nargs="+", default=list(converter.CORNERS))
    p.add_argument("--pending", default="signoff/pending", help="the list of open items")
    p.add_argument("--rst", help="write the INL, DNL and closing-chain tables as reStructuredText")
    p.add_argument("--samples", type=int, default=0,
                   help="run this many mismatch samples at tt instead, outside CI")
    p.add_argument("--below", type=int, default=60,
                   help="with --samples, also the transfer up to this level, below the top end")
    p.add_argument("--bench", default=converter.BENCH)
    p.add_argument("--netlist", default=converter.NETLIST)
    p.add_argument("--work", default="build/converter", help="folder of the sample runs")
    p.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    p.set_defaults(run=converter.command)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, orient.OrientError, decompose.DecomposeError,
            budget.BudgetError, sizer.SizerError, check.CheckError, model.ModelError, records.RecordError,
            datasheet.DatasheetError, converter.ConverterError) as error:
        print(f"gerfold: {error}", file=sys.stderr)
        return 1
