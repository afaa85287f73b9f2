"""The crossing bench at the stress corners, outside CI, marked against the locked limits."""

import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass

from gerfold import budget, decompose, records, tables

BENCH = "build/benches/crossing.sp"
NETLISTS = {"extracted": "build/extracted/fold_slice_oriented.spice",
            "schematic": "build/netlist/fold_slice.spice"}
LIMITS = "signoff/fold_slice.limits.toml"
POSITIONS = (0, 6)
JOBS = 3
TIMEOUT = 600            # s, one run; a stressed run takes about 3 s


class StressError(Exception):
    pass


# CORNERS
Corner = budget.Corner


def corner_text(corner):
    return (f"{corner.process} devices, {corner.temp:g} C, {corner.vdd:g} V, res {corner.res}, "
            f"cap {corner.cap}")


# The slow and fast corners take the opposite resistor and capacitor corner to the locked
# ones, and the skewed corners stay at the typical passives.
CORNERS = {corner.name: corner for corner in (
    Corner("ss_cold_low_r", "ss", 0, 1.425, "low", "low"),
    Corner("ff_hot_high_r", "ff", 85, 1.425, "high", "high"),
    Corner("sf", "sf", 27, 1.5, "typical", "typical"),
    Corner("fs", "fs", 27, 1.5, "typical", "typical"),
)}

# signoff's start-up file for the sky130 kit
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def header(corner, slice_pos, root=None):
    """Models, seed, temperature, supply and slice position of one run.

    The kit's combined library pairs each device corner with nominal passives, and its passive
    corners with typical devices only. So the device section's files are named one by one,
    with the resistor and capacitor files of the corner in place of the nominal ones, which is
    what signoff loads for the locked corners.
    """
    held = tables.Corner(corner.name, corner.process, corner.temp, corner.res, corner.cap)
    try:
        lines = tables.model_lines(held, root)
    except tables.TableError as error:
        raise StressError(str(error)) from None
    return lines + [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                    f".param slice_pos={slice_pos}"]


# BENCH
@dataclass
class Bench:
    path: str
    title: str
    body: list          # lines between the title and .end
    crossings: list     # names of the searched crossings, in the deck's order
    figures: list       # every name the deck prints or measures, less the crossing inputs
    cell: str


def read_bench(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    lines = text.rstrip("\n").split("\n")
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise StressError(f"{path}: not a whole deck (no .end)")
    body = lines[1:-1]
    instance = next((line.split() for line in body if line[:4].upper() == "XDUT"), None)
    if not instance:
        raise StressError(f"{path}: no XDUT instance of the slice")
    crossings = re.findall(r"(?m)^\s*meas dc x_(\w+) when ", text)
    figures = re.findall(r"(?m)^\s*(?:print (\w+)|meas dc (\w+) )", text)
    figures = [printed or measured for printed, measured in figures]
    figures = [name for name in dict.fromkeys(figures) if not name.startswith("x_")]
    if not crossings:
        raise StressError(f"{path}: no crossing searches")
    return Bench(path, lines[0], body, crossings, figures, instance[-1])


def read_netlist(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
        raise StressError(f"{path}: no subcircuit {cell}, which the bench instantiates")
    return text


def is_flat(text, cell):
    """True when the netlist defines no subcircuit besides the cell, as an extraction does."""
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    return [name.lower() for name in names] == [cell.lower()]


def inner_names(lines, flat):
    """The bench's inner nets, named as in the schematic (xdut.xbias.pd), as a flat netlist
    names them (xdut.xbias_pd), which is how signoff reads them on the extracted netlist. Any
    instance of the cell is renamed so (xs0.xbias.pd in the converter bench)."""
    if not flat:
        return list(lines)
    return [re.sub(r"(?i)\b(x\w+)\.(\w+)\.(\w+)", r"\1.\2_\3", line) for line in lines]


def deck(bench, netlist, corner, slice_pos, root=None):
    lines = [f"* {bench.title.lstrip('* ')} at {corner.name}, slice_pos {slice_pos}"]
    lines += header(corner, slice_pos, root)
    lines.append(f'.include "{os.path.abspath(netlist)}"')
    flat = is_flat(read_netlist(netlist, bench.cell), bench.cell)
    lines += inner_names(bench.body, flat) + [".end"]
    return "\n".join(lines) + "\n"


# LIMITS
def limits(path=LIMITS):
    """{figure: (min, max)} of the locked rows on the crossing bench without samples."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StressError(f"{path}: {error}") from None
    found = {}
    for row in table.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != "crossing" or row.get("samples") or row.get("stretch"):
            continue
        found[figure] = (row.get("min"), row.get("max"))
    if not found:
        raise StressError(f"{path}: no rows on the crossing bench")
    return found


def mark(value, limit):
    """ok, MISS, not found (also a miss), or - where no limit holds the figure."""
    if value is None:
        return "not found"
    if limit is None:
        return "-"
    low, high = limit
    if (low is not None and value < low) or (high is not None and value > high):
        return "MISS"
    return "ok"


def margin(value, limit):
    """Distance inside the limit (negative outside); a crossing not found is the worst."""
    if value is None:
        return -math.inf
    low, high = limit
    inside = [value - low] if low is not None else []
    inside += [high - value] if high is not None else []
    return min(inside) if inside else math.inf


def worst(items, held):
    """The (name, value) of the items nearest to or furthest past their limits."""
    return min(items, key=lambda item: margin(item[1], held[item[0]]))


# LOG
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
NOT_FOUND = re.compile(r"^(\w+): no crossing within [\d.]+ mV$")
# ngspice's notes on its own convergence aids; a solve that fails after them is an error line
CHATTER = re.compile(r"^(Note: |Circuit: |Reset re-loads circuit |option SCALE: |"
                     r"Doing analysis at TEMP = |Using KLU as Direct Linear Solver$|"
                     r"No\. of Data Rows : \d+$|Warning: (Dynamic |True )?gmin stepping failed$|"
                     r"Warning: source stepping failed$)")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")


def parse(text, bench, where):
    """({figure: value, None for a crossing not found}, [temperatures]) of one run's log."""
    problems = decompose.errors(text)
    if problems:
        raise StressError(f"{where}: ngspice failed: " + "; ".join(problems[:3]))
    wanted = set(bench.figures) | {f"x_{name}" for name in bench.crossings}
    found, missed, temperatures = {}, set(), []
    for line in text.splitlines():
        line = line.strip()
        if not line or CHATTER.match(line) or decompose.SEARCH_MISS.match(line):
            match = TEMPERATURE.match(line)
            if match:
                temperatures.append(float(match.group(1)))
            continue
        match = VALUE.match(line)
        if match and match.group(1) in wanted:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise StressError(f"{where}: can't read the ngspice line {line!r}")
            if name in found:
                raise StressError(f"{where}: {name} printed twice")
            found[name] = value
            continue
        match = NOT_FOUND.match(line)
        if match and match.group(1) in bench.crossings:
            missed.add(match.group(1))
            continue
        raise StressError(f"{where}: can't read the ngspice line {line!r}")

    figures = {}
    for name in bench.figures:
        crossing = re.fullmatch(r"zc_(\w+)_mv", name)
        if crossing and crossing.group(1) in missed:
            if name in found:
                raise StressError(f"{where}: {name} printed for a crossing not found")
            figures[name] = None
        elif name in found:
            figures[name] = found[name]
        else:
            raise StressError(f"{where}: no figure {name} in the log")
    return figures, temperatures


# RUNS
def simulate(text, folder, corner, timeout):
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    # Without stdbuf a message on stderr can land inside a printed figure.
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StressError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StressError(f"{corner}: ngspice did not finish in {timeout:g} s") from None
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout)
    return done.returncode, done.stdout


def run_one(bench, netlist, corner, slice_pos, folder, timeout, root=None):
    where = f"{corner.name} slice_pos {slice_pos}"
    text = deck(bench, netlist, corner, slice_pos, root)
    start = time.monotonic()
    code, log = simulate(text, folder, where, timeout)
    seconds = time.monotonic() - start
    figures, temperatures = parse(log, bench, where)
    if code != 0:
        raise StressError(f"{where}: ngspice exited with {code}")
    if not temperatures or any(abs(value - corner.temp) > 0.01 for value in temperatures):
        raise StressError(f"{where}: the log shows no analysis at {corner.temp:g} C")
    return {"corner": corner.name, "slice_pos": slice_pos, "seconds": round(seconds, 2),
            "figures": figures}


def run(bench, netlist, corners, positions, jobs, timeout, logs=None, report=None):
    """The runs of every corner and position, and the failures, one a line."""
    pairs = [(corner, position) for corner in corners for position in positions]
    results, failures = [], []
    with tempfile.TemporaryDirectory(prefix="gerfold-stress-") as scratch:
        top = logs or scratch

        def one(corner, position):
            folder = os.path.join(top, f"{corner.name}_sp{position}")
            os.makedirs(folder, exist_ok=True)
            result = run_one(bench, netlist, corner, position, folder, timeout)
            if report:
                report(f"{corner.name} slice_pos {position} done in {result['seconds']:.1f} s")
            return result

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            futures = [pool.submit(one, corner, position) for corner, position in pairs]
            for future in futures:
                try:
                    results.append(future.result())
                except StressError as error:
                    failures.append(str(error))
    return results, failures


# TABLE
FAMILIES = (("error", re.compile(r"zc_\w+_mv$")), ("slope", re.compile(r"slope_[a-z]\d+$")),
            ("supply", re.compile(r"idd_ua$")))


def marks(results, held):
    for result in results:
        result["marks"] = {name: mark(value, held.get(name))
                           for name, value in result["figures"].items()}
    return results


def worst_rows(results, held):
    """The worst figure of each row family at each run."""
    rows = []
    for result in results:
        for family, pattern in FAMILIES:
            items = [(name, value) for name, value in result["figures"].items()
                     if pattern.match(name) and name in held]
            if not items:
                continue
            name, value = worst(items, held)
            rows.append({"corner": result["corner"], "slice_pos": result["slice_pos"],
                         "family": family, "figure": name, "value": value,
                         "mark": mark(value, held[name]),
                         "misses": sum(mark(v, held[n]) != "ok" for n, v in items)})
    return rows


def _cell(value, verdict):
    text = "not found" if value is None else f"{value:.4g}"
    return text + (" MISS" if verdict == "MISS" else "")


def table(results, figures):
    heads = [f"{result['corner']} {result['slice_pos']}" for result in results]
    width = max([16] + [len(head) + 1 for head in heads])
    lines = [f"{'figure':<18}" + "".join(f"{head:>{width}}" for head in heads)]
    for name in figures:
        cells = [_cell(result["figures"][name], result["marks"][name]) for result in results]
        lines.append(f"{name:<18}" + "".join(f"{cell:>{width}}" for cell in cells))
    return lines


def command(args):
    def report(message):
        print(f"stress: {message}", file=sys.stderr, flush=True)

    netlist = NETLISTS.get(args.netlist, args.netlist)
    corners = [CORNERS[name] for name in args.corners]
    try:
        held = limits(args.limits)
        bench = read_bench(args.bench)
        read_netlist(netlist, bench.cell)
        unprinted = [name for name in held if name not in bench.figures]
        if unprinted:
            raise StressError(f"{args.bench} prints no {', '.join(unprinted)}")
        for corner in corners:
            header(corner, 0)
    except StressError as error:
        print(f"gerfold: {error}", file=sys.stderr)
        return 2

    results, failures = run(bench, netlist, corners, args.slice_pos, min(args.jobs, JOBS),
                            args.timeout, args.logs, report)
    order = [corner.name for corner in corners]
    results.sort(key=lambda result: (order.index(result["corner"]), result["slice_pos"]))
    marks(results, held)
    worst = worst_rows(results, held)

    for corner in corners:
        print(f"{corner.name}: {corner_text(corner)}")
    print()
    for line in table(results, bench.figures):
        print(line)
    print()
    print(f"{'corner':<15} {'slice_pos':>9}  {'family':<7} {'worst':<10} {'value':>10}  misses")
    for row in worst:
        value = "not found" if row["value"] is None else f"{row['value']:.4g}"
        print(f"{row['corner']:<15} {row['slice_pos']:>9}  {row['family']:<7} {row['figure']:<10} "
              f"{value:>10}  {row['misses']}")
    for failure in failures:
        print(f"stress: {failure}")

    missed = sum(verdict in ("MISS", "not found")
                 for result in results for verdict in result["marks"].values())
    if failures:
        verdict, code = "FAIL", 2
    elif missed:
        verdict, code = "MISS", 1
    else:
        verdict, code = "PASS", 0
    if args.out:
        data = {"verdict": verdict, "bench": args.bench, "bench_sha256": records.sha256(args.bench),
                "netlist": netlist, "netlist_sha256": records.sha256(netlist), "limits": args.limits,
                "held": {name: list(limit) for name, limit in held.items()},
                "corners": [vars(corner) for corner in corners], "slice_pos": args.slice_pos,
                "runs": results, "worst": worst, "failures": failures}
        folder = os.path.dirname(os.path.abspath(args.out))
        os.makedirs(folder, exist_ok=True)
        with open(args.out, "w") as handle:
            json.dump(data, handle, indent=1)
            handle.write("\n")
        report(f"wrote {args.out}")
    summary = f"{len(results)} of {len(corners) * len(args.slice_pos)} runs"
    if verdict == "FAIL":
        print(f"stress: FAIL, {summary}; {len(failures)} runs failed")
    elif verdict == "MISS":
        print(f"stress: MISS, {summary}; {missed} figures past the locked limits or not found")
    else:
        print(f"stress: PASS, {summary}; every figure within the locked limits")
    return code
