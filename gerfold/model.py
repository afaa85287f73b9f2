"""The Verilog-A model of fold_slice: its fit to the extracted slice, and the two side by side."""

import concurrent.futures
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from gerfold import budget, decompose, records, stress

BENCH = "build/benches/bandwidth.sp"
SLOPES = "build/benches/crossing.sp"
EXTRACTED = "build/extracted/fold_slice_oriented.spice"
SOURCE = "va/fold_slice.va"
PARAMETERS = "va/fold_slice_params.spice"
OUT = "build/model"
LIMITS = "signoff/fold_slice.limits.toml"
CELL = "fold_slice"
MODULE = "fold_slice_va"

# tt, then the corners where the slope (ff_hot) and the bandwidth (ss_hot) bind
CORNERS = ("tt", "ss_hot", "ff_hot")
POSITIONS = (0, 6)
OUTPUTS = {"a": ("OUTA_P", "OUTA_N"), "i": ("OUTI_P", "OUTI_N"), "b": ("OUTB_P", "OUTB_N")}
FOLDS = 4
TIMEOUT = 900            # s, one run; the extracted slice takes about a minute

# comparison tolerances
CROSSING_MV = 0.1
SLOPE_REL = 0.05
OUTPUT_REL = 0.05        # of the extracted output's swing
BANDWIDTH_REL = 0.10
POINTS = 40


class ModelError(Exception):
    pass


# DECKS
def crossings_of(text):
    """{crossing: ideal VIN} from the bench's comment lines, in the deck's order."""
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^\* (\w+): ideal ([\d.]+) V$", text)}
    if not found:
        raise ModelError("the bench names no ideal crossing")
    return found


def source_levels(text):
    """The bench's reference and bias sources, as the deck sets them."""
    levels = {}
    for name, pattern in (("refhi", r"VREFHI REFHI SHIFT ([\d.e+-]+)"),
                          ("reflo", r"VREFLO REFLO SHIFT ([\d.e+-]+)"),
                          ("refbot", r"VREFBOT REFBOT SHIFT ([\d.e+-]+)"),
                          ("ibias", r"IBIAS VDD IBIAS ([\d.e+-]+)")):
        match = re.search(rf"(?m)^{pattern}\s*$", text)
        if not match:
            raise ModelError(f"the bench has no line {pattern.split()[0]}")
        levels[name] = float(match.group(1))
    return levels


def slope_lines(text):
    """The crossing bench's slope measures, kept signed, so that the sense is compared too.
    ngspice prints each measure itself."""
    lines = [line for line in text.splitlines() if line.startswith("meas dc slope_")]
    if not lines:
        raise ModelError("the crossing bench measures no slope")
    return lines


def body(bench_text, slopes_text, model):
    """The bandwidth bench's control lines with the transfer written out and the signed slopes
    measured before the first ac analysis.

    For the model the seeds of the slice's inner nets are dropped, since it has none.
    """
    lines = bench_text.rstrip("\n").split("\n")[1:-1]
    extra = slope_lines(slopes_text)
    out, seeded = [], False
    for line in lines:
        if model and ("xdut." in line or re.match(r"alterparam seed_\w+ = \$&level$", line)):
            continue
        if model and line.startswith(".nodeset"):
            continue
        if line.startswith("alter VVIN") and not seeded:
            out += extra + [""]
            seeded = True
        out.append(line)
        if line.startswith("dc VVIN"):
            nets = " ".join(f"v({net})" for pair in OUTPUTS.values() for net in pair)
            out += [f"wrdata transfer.txt {nets}", "let supply = -i(VDD) - i(VREFHI)",
                    "let idd_ua = vecmax(supply) * 1e6", "print idd_ua"]
        if line == "op" and not seeded:
            out += ["let ibias_v = v(IBIAS)", "print ibias_v",
                    "let iref_hi_ua = -i(VREFHI) * 1e6", "print iref_hi_ua",
                    "let iref_bot_ua = -i(VREFBOT) * 1e6", "print iref_bot_ua"]
    if not seeded:
        raise ModelError("the bandwidth bench has no ac analysis")
    return out


def extracted_deck(bench_text, slopes_text, netlist, corner, slice_pos):
    lines = [f"* fold_slice extracted, model fit at {corner.name}, slice_pos {slice_pos}"]
    lines += stress.header(corner, slice_pos)
    lines.append(f'.include "{os.path.abspath(netlist)}"')
    flat = stress.is_flat(stress.read_netlist(netlist, CELL), CELL)
    lines += stress.inner_names(body(bench_text, slopes_text, False), flat) + [".end"]
    return "\n".join(lines) + "\n"


def model_deck(bench_text, slopes_text, osdi, card, corner, slice_pos):
    ports = " ".join(["VDD", "VSS", "VIN", "REFLO", "REFHI", "REFBOT", "IBIAS"] +
                     [net for pair in OUTPUTS.values() for net in pair])
    lines = [f"* fold_slice Verilog-A model at {corner.name}, slice_pos {slice_pos}",
             ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f".param slice_pos={slice_pos}", card,
             f".subckt {CELL} {ports}", f"N1 {ports} {model_name(corner.name, slice_pos)}", ".ends",
             ".control", f"pre_osdi {os.path.abspath(osdi)}", ".endc"]
    lines += body(bench_text, slopes_text, True) + [".end"]
    return "\n".join(lines) + "\n"


# RUNS
def simulate(text, folder, where, timeout=TIMEOUT):
    os.makedirs(folder, exist_ok=True)
    try:
        code, log = stress.simulate(text, folder, where, timeout)
    except stress.StressError as error:
        raise ModelError(str(error)) from None
    problems = decompose.errors(log)
    if problems:
        raise ModelError(f"{where}: ngspice failed: " + "; ".join(problems[:3]))
    if code != 0:
        raise ModelError(f"{where}: ngspice exited with {code}")
    return log


VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def read_run(folder, log, names, where):
    """The figures and the dc transfer of one run."""
    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{where}: can't read the ngspice line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: can't read the ngspice line {line.strip()!r}")
        if name in figures:
            raise ModelError(f"{where}: {name} printed twice")
        figures[name] = value
    wanted = ["ibias_v", "iref_hi_ua", "iref_bot_ua", "idd_ua"]
    for name in names:
        wanted += [f"zc_{name}_mv", f"slope_{name}_signed", f"bw_{name}_mhz"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ModelError(f"{where}: the run printed no {', '.join(missing)}")
    transfer = read_transfer(os.path.join(folder, "transfer.txt"), where)
    return {"figures": {name: figures[name] for name in wanted}, "transfer": transfer}


def read_transfer(path, where):
    """VIN and the six outputs of the dc sweep, as ngspice's wrdata writes them."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{where}: {path}: {error.strerror}") from None
    width = 2 * sum(len(pair) for pair in OUTPUTS.values())
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise ModelError(f"{where}: {path}: can't read a number") from None
    if table.ndim != 2 or table.shape[1] != width or len(table) < 10:
        raise ModelError(f"{where}: {path}: not a sweep of the six outputs")
    if not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise ModelError(f"{where}: {path}: the sweep is not finite and rising")
    transfer = {"vin": table[:, 0]}
    for column, (output, (plus, minus)) in enumerate(OUTPUTS.items()):
        transfer[f"diff_{output}"] = table[:, 4 * column + 1] - table[:, 4 * column + 3]
        transfer[f"cm_{output}"] = (table[:, 4 * column + 1] + table[:, 4 * column + 3]) / 2
    return transfer


# FIT
TERMS = FOLDS + 1        # the bottom dummy pair, then the four pairs of a folder


def shape(vin, parameters):
    """Differential output of one folder: an offset plus one tanh for each pair."""
    level, terms = parameters[0], np.reshape(parameters[1:], (-1, 3))
    vin = np.asarray(vin, dtype=float)
    out = np.full_like(vin, level)
    for amplitude, centre, width in terms:
        out = out + amplitude * np.tanh((vin - centre) / width)
    return out


def gains(vin, parameters):
    """d(output)/d(VIN) of each term at vin."""
    terms = np.reshape(parameters[1:], (-1, 3))
    return np.array([amplitude / width / np.cosh((vin - centre) / width) ** 2
                     for amplitude, centre, width in terms])


def slope(vin, parameters):
    return float(np.sum(gains(vin, parameters)))


def fit_output(vin, diff, crossings, slopes):
    """Offset and tanh terms of one output, held to its measured crossings and slopes.

    The crossings and slopes are weighted far above the sweep, so that they come out within
    a small part of their tolerances and the curve takes the rest.
    """
    vin, diff = np.asarray(vin, dtype=float), np.asarray(diff, dtype=float)
    swing = float(np.ptp(diff))
    spacing = float(np.mean(np.diff(crossings)))
    start = [float(np.mean(diff))]
    # the bottom dummy sits one fold below the first pair, with the sense of the second
    start += [0.5 * swing * math.copysign(1, slopes[1]) * 0.5, crossings[0] - spacing, spacing / 2]
    for crossing, measured in zip(crossings, slopes):
        start += [math.copysign(0.5 * swing, measured), crossing, 0.5 * swing / abs(measured)]
    start = np.array(start)

    crossings, slopes = np.asarray(crossings), np.asarray(slopes)

    def residuals(parameters):
        curve = (shape(vin, parameters) - diff) / (0.002 * swing)
        at = shape(crossings, parameters) / slopes / 1e-6
        steep = (np.array([slope(x, parameters) for x in crossings]) - slopes) / (1e-4 * np.abs(slopes))
        return np.concatenate([curve, at, steep])

    lower = [-np.inf] + [-np.inf, vin[0] - 0.5, 0.005] * TERMS
    upper = [np.inf] + [np.inf, vin[-1] + 0.5, 1.0] * TERMS
    result = optimize.least_squares(residuals, start, bounds=(lower, upper), x_scale="jac",
                                    max_nfev=3000)
    if result.status < 0:
        raise ModelError(f"the fit failed: {result.message}")

    # A fit that ran out of steps is kept only if it holds every crossing and slope.
    found = result.x
    held = np.abs(shape(crossings, found) / slopes) <= 0.1 * CROSSING_MV * 1e-3
    held &= np.abs(np.array([slope(x, found) for x in crossings]) / slopes - 1) <= 0.1 * SLOPE_REL
    if not np.all(held):
        raise ModelError(f"the fit misses a crossing or a slope by more than a tenth of its "
                         f"tolerance ({result.message})")
    return found


def bandwidth(gains_at, taus, start=1e5):
    """-3 dB frequency of a sum of one-pole terms, taken from its value at start, as the
    bench takes it from the first point of its ac sweep."""
    gains_at, taus = np.asarray(gains_at), np.asarray(taus)

    def level(frequency):
        return abs(np.sum(gains_at / (1 + 2j * math.pi * frequency * taus)))

    target = level(start) * 10 ** (-3 / 20)
    grid = np.logspace(math.log10(start), 11, 400)
    values = np.array([level(frequency) for frequency in grid])
    below = np.nonzero(values < target)[0]
    if not len(below) or below[0] == 0:
        raise ModelError("the model's response never falls 3 dB")
    low, high = grid[below[0] - 1], grid[below[0]]
    return optimize.brentq(lambda frequency: level(frequency) - target, low, high)


def fit_poles(parameters, crossings, measured_mhz, rounds=40):
    """Time constant of each term, so that every crossing's bandwidth is the measured one.

    Each crossing's response is mostly its own pair's, so each pole is scaled by the miss of
    its crossing until all agree; the bottom dummy takes the first pair's pole.
    """
    taus = np.array([1 / (2 * math.pi * measured_mhz[0] * 1e6)] +
                    [1 / (2 * math.pi * value * 1e6) for value in measured_mhz])
    for _ in range(rounds):
        found = [bandwidth(gains(crossing, parameters), taus) / 1e6 for crossing in crossings]
        ratios = np.array(found) / np.array(measured_mhz)
        if np.max(np.abs(ratios - 1)) < 1e-4:
            return taus
        taus[1:] = taus[1:] * ratios
        taus[0] = taus[1]
    raise ModelError("the poles did not settle on the measured bandwidths")


def fit_run(run, ideal, levels):
    """Every parameter of one corner and slice position's card."""
    transfer, figures = run["transfer"], run["figures"]
    vin = transfer["vin"]
    card = {"span": levels["refhi"] - levels["reflo"],
            "r_ladder": (levels["refhi"] - levels["reflo"]) / (figures["iref_hi_ua"] * 1e-6),
            "r_extension": (levels["reflo"] - levels["refbot"]) / (-figures["iref_bot_ua"] * 1e-6),
            "r_ibias": figures["ibias_v"] / levels["ibias"],
            "i_vdd": (figures["idd_ua"] - figures["iref_hi_ua"]) * 1e-6 - levels["ibias"]}
    if min(card["r_ladder"], card["r_extension"], card["r_ibias"]) <= 0:
        raise ModelError("a reference or bias current of the run has the wrong sense")
    for output in OUTPUTS:
        names = [name for name in ideal if name[0] == output]
        if len(names) != FOLDS:
            raise ModelError(f"output {output.upper()}: {len(names)} crossings, not {FOLDS}")
        crossings = [ideal[name] + figures[f"zc_{name}_mv"] / 1000 for name in names]
        slopes = [figures[f"slope_{name}_signed"] for name in names]
        parameters = fit_output(vin, transfer[f"diff_{output}"], crossings, slopes)
        taus = fit_poles(parameters, crossings, [figures[f"bw_{name}_mhz"] for name in names])
        card[f"level_{output}"] = parameters[0]
        for term, (amplitude, centre, width) in enumerate(np.reshape(parameters[1:], (-1, 3))):
            card[f"amp_{output}{term}"] = amplitude
            card[f"cen_{output}{term}"] = centre - levels["reflo"]
            card[f"wid_{output}{term}"] = width
            card[f"tau_{output}{term}"] = taus[term]
        common = np.polyfit(vin - levels["reflo"], transfer[f"cm_{output}"], 2)
        card[f"cm2_{output}"], card[f"cm1_{output}"], card[f"cm0_{output}"] = common
    return {name: float(value) for name, value in card.items()}


# PARAMETER FILE
def model_name(corner, slice_pos):
    return f"fold_slice_{corner}_sp{slice_pos}"


def card_text(name, card):
    lines = [f".model {name} {MODULE}"]
    for key, value in card.items():
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines)


def write_parameters(path, cards, provenance):
    """The parameter file: a comment naming its run, then one model card per corner and position."""
    lines = ["* Parameters of the fold_slice Verilog-A model (va/fold_slice.va), fitted to the",
             "* extracted slice. Generated by python3 -m gerfold model; do not edit."]
    lines += [f"* {key}: {value}" for key, value in provenance.items()]
    for name, card in cards.items():
        lines += ["", card_text(name, card)]
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """{card name: {parameter: value}} of a parameter file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    cards, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".model" and len(words) == 3 and words[2] == MODULE:
            current = cards.setdefault(words[1], {})
            continue
        match = re.fullmatch(r"\+ (\w+)=(\S+)", line)
        if current is None or not match:
            raise ModelError(f"{path}:{number}: can't read {line!r}")
        try:
            current[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: can't read {line!r}") from None
    if not cards:
        raise ModelError(f"{path}: no model card")
    return cards


def compile_model(source, folder):
    """OpenVAF's OSDI library of the model, in folder."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    if not os.path.isfile(source):
        raise ModelError(f"{source}: no such file")
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "fold_slice.osdi")
    done = subprocess.run(["openvaf", os.path.abspath(source), "-o", os.path.abspath(target)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"openvaf failed on {source}:\n{done.stdout.strip()}")
    return target


# COMPARISON
@dataclass
class Item:
    point: str            # corner and slice position
    figure: str           # crossing_a1, slope_a1, sense_a, output_a, bandwidth_a1
    extracted: float
    model: float
    miss: float           # the difference, in the tolerance's terms
    tolerance: float
    unit: str
    listed: bool = False

    @property
    def name(self):
        return f"{self.point}.{self.figure}"

    @property
    def ok(self):
        return self.miss <= self.tolerance

    @property
    def ratio(self):
        """The miss over its tolerance; a sense has none, so any wrong crossing is infinite."""
        if self.tolerance > 0:
            return self.miss / self.tolerance
        return math.inf if self.miss > 0 else 0.0

    def text(self):
        verdict = "ok" if self.ok else ("MISS (listed)" if self.listed else "MISS")
        return (f"{self.name:<26} {self.extracted:>11.5g} {self.model:>11.5g} "
                f"{self.miss:>9.4g} {self.tolerance:>6.3g} {self.unit:<9} {verdict}")


def sample_points(count, points=POINTS):
    """Indices of points spread evenly over a sweep of count points, both ends included."""
    if count < points:
        raise ModelError(f"a sweep of {count} points has fewer than {points}")
    return sorted({int(round(index)) for index in np.linspace(0, count - 1, points)})


def compare(point, names, extracted, modelled):
    """Items of one corner and slice position: every crossing, slope, output and bandwidth."""
    ours, theirs = extracted["figures"], modelled["figures"]
    items = []
    for name in names:
        items.append(Item(point, f"crossing_{name}", ours[f"zc_{name}_mv"], theirs[f"zc_{name}_mv"],
                          abs(theirs[f"zc_{name}_mv"] - ours[f"zc_{name}_mv"]), CROSSING_MV, "mV"))
    for name in names:
        measured, model = ours[f"slope_{name}_signed"], theirs[f"slope_{name}_signed"]
        items.append(Item(point, f"slope_{name}", abs(measured), abs(model),
                          abs(abs(model) / abs(measured) - 1), SLOPE_REL, "relative"))
    for output in OUTPUTS:
        crossing = [name for name in names if name[0] == output]
        wrong = sum(1 for name in crossing if (ours[f"slope_{name}_signed"] > 0)
                    != (theirs[f"slope_{name}_signed"] > 0))
        items.append(Item(point, f"sense_{output}", len(crossing), len(crossing) - wrong, wrong, 0,
                          "crossings"))
        vin_ours, vin_theirs = extracted["transfer"]["vin"], modelled["transfer"]["vin"]
        if len(vin_ours) != len(vin_theirs) or np.max(np.abs(vin_ours - vin_theirs)) > 1e-9:
            raise ModelError(f"{point}: the model and the extracted slice were swept apart")
        curve = extracted["transfer"][f"diff_{output}"]
        other = modelled["transfer"][f"diff_{output}"]
        swing = float(np.ptp(curve))
        if swing <= 0:
            raise ModelError(f"{point}: output {output.upper()} of the extracted slice is flat")
        index = sample_points(len(curve))
        errors = np.abs(other[index] - curve[index]) / swing
        worst = index[int(np.argmax(errors))]
        items.append(Item(point, f"output_{output}", float(curve[worst]), float(other[worst]),
                          float(np.max(errors)), OUTPUT_REL, "of swing"))
    for name in names:
        measured, model = ours[f"bw_{name}_mhz"], theirs[f"bw_{name}_mhz"]
        items.append(Item(point, f"bandwidth_{name}", measured, model, abs(model / measured - 1),
                          BANDWIDTH_REL, "relative"))
    return items


def worst(items):
    """{kind: the item furthest past, or nearest to, its tolerance}."""
    found = {}
    for item in items:
        kind = item.figure.split("_")[0]
        held = found.get(kind)
        if held is None or item.ratio > held.ratio:
            found[kind] = item
    return found


# LISTED MISSES
PENDING = "gerfold:model:"


def pending(path):
    """{item pattern: reason} of the model's rows in a pending list."""
    try:
        return records.pending(path, PENDING)
    except records.RecordError as error:
        raise ModelError(str(error)) from None


# RECORD
KINDS = [("crossing", "crossing (mV)", 1.0), ("slope", "slope (%)", 100.0),
         ("output", "output (% of swing)", 100.0), ("sense", "sense (wrong)", 1.0),
         ("bandwidth", "bandwidth (%)", 100.0)]


def write_rst(path, items, provenance):
    """The worst miss of each kind at each point, as a table for doc/model.rst."""
    points = list(dict.fromkeys(item.point for item in items))
    lines = [f".. Generated by {provenance['command']}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - parameters, corner and slice position"]
    lines += [f"     - {title}" for _, title, _ in KINDS]
    for point in points:
        found = worst([item for item in items if item.point == point])
        lines.append(f"   * - {point.replace('.', ' ').replace('_sp', ', slice_pos ')}")
        for kind, _, factor in KINDS:
            item = found[kind]
            value = f"{item.miss * factor:.3g}" + ("" if item.ok else " (miss)")
            lines.append(f"     - {value}")
    lines += ["", f"Limits: {CROSSING_MV:g} mV, {100 * SLOPE_REL:g} %, {100 * OUTPUT_REL:g} % of "
              f"swing at {POINTS} points, no wrong sense, {100 * BANDWIDTH_REL:g} %. "
              f"Made at commit {provenance['commit']} from the {provenance['extracted netlist']}."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# COMMAND
def provenance_of(args):
    """The command, commit and netlist that a parameter file names."""
    try:
        head, changed = records.commit()
        netlist = records.sha256(args.netlist)
    except records.RecordError as error:
        raise ModelError(str(error)) from None
    return {"command": shlex.join(["python3", "-m", "gerfold"] + args.argv),
            "commit": head + (f" with {len(changed)} paths changed" if changed else ""),
            "extracted netlist": f"{args.netlist} sha256 {netlist}",
            "benches": f"{args.bench} and {args.slopes}, the dc sweep, slopes and ac analyses"}


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None


def write_transfer(path, transfer):
    """The extracted sweep for the datasheet: VIN and the three differential outputs."""
    columns = ["vin"] + [f"diff_{output}" for output in OUTPUTS]
    with open(path, "w") as handle:
        handle.write(",".join(f"{name}_v" for name in columns) + "\n")
        for row in zip(*(transfer[name] for name in columns)):
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def command(args):
    bench_text, slopes_text = read_text(args.bench), read_text(args.slopes)
    ideal = crossings_of(bench_text)
    names = list(ideal)
    levels = source_levels(bench_text)
    try:
        known = budget.corners(args.limits)
    except budget.BudgetError as error:
        raise ModelError(str(error)) from None
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        raise ModelError(f"no corner {', '.join(unknown)} in {args.limits}")
    if not os.path.isfile(args.netlist):
        raise ModelError(f"{args.netlist}: no extracted netlist (run make extract)")
    listed = pending(args.pending)
    committed = read_parameters(args.committed) if args.committed else None
    osdi = compile_model(args.source, args.work)
    points = [(known[name], position) for name in args.corners for position in args.slice_pos]

    def report(message):
        print(f"model: {message}", file=sys.stderr, flush=True)

    def measure(corner, position):
        folder = os.path.join(args.work, f"{corner.name}_sp{position}")
        where = f"{corner.name} slice_pos {position}"
        start = time.monotonic()
        text = extracted_deck(bench_text, slopes_text, args.netlist, corner, position)
        log = simulate(text, os.path.join(folder, "extracted"), f"extracted {where}", args.timeout)
        run = read_run(os.path.join(folder, "extracted"), log, names, f"extracted {where}")
        write_transfer(os.path.join(folder, "extracted.csv"), run["transfer"])
        report(f"{where}: extracted slice in {time.monotonic() - start:.1f} s")
        return run

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = list(pool.map(lambda point: measure(*point), points))

    cards = {model_name(corner.name, position): fit_run(run, ideal, levels)
             for (corner, position), run in zip(points, runs)}
    provenance = provenance_of(args)
    write_parameters(args.out, cards, provenance)
    report(f"wrote {args.out}")

    items = []
    sets = [("fit", cards)] + ([("committed", committed)] if committed is not None else [])
    for label, held in sets:
        for (corner, position), run in zip(points, runs):
            name = model_name(corner.name, position)
            point = f"{label}.{corner.name}_sp{position}"
            if name not in held:
                raise ModelError(f"{args.committed}: no card {name}")
            folder = os.path.join(args.work, f"{corner.name}_sp{position}", f"model_{label}")
            text = model_deck(bench_text, slopes_text, osdi, card_text(name, held[name]), corner,
                              position)
            log = simulate(text, folder, f"model {point}", args.timeout)
            items += compare(point, names, run, read_run(folder, log, names, f"model {point}"))

    whole = set(args.corners) == set(CORNERS) and set(args.slice_pos) >= set(POSITIONS)
    stale = records.settle(items, listed, whole, lambda item: item.name)

    print(f"{'item':<26} {'extracted':>11} {'model':>11} {'miss':>9} {'limit':>6}")
    for item in items:
        print(item.text())
    for label, _ in sets:
        held = [item for item in items if item.point.startswith(f"{label}.")]
        for kind, item in worst(held).items():
            print(f"worst {kind}: {item.name}, {item.miss:.4g} {item.unit} against {item.tolerance:g}")
    with open(os.path.join(args.work, "compare.json"), "w") as handle:
        json.dump({"provenance": provenance,
                   "items": [dict(vars(item), ok=item.ok) for item in items]}, handle, indent=1)
    if args.rst:
        write_rst(args.rst, items, provenance)
    for pattern in stale:
        print(f"{PENDING}{pattern} is listed in {args.pending}, but nothing under it misses")
    misses = [item for item in items if not item.ok]
    open_misses = [item for item in misses if not item.listed]
    for item in open_misses:
        print(f"model: {item.name} missed and not listed in {args.pending}")
    summary = f"{len(items)} items at {', '.join(args.corners)}, slice_pos " + \
        " ".join(str(p) for p in args.slice_pos)
    if open_misses or stale:
        print(f"model: FAIL, {summary}; {len(open_misses)} missed outside {args.pending}"
              + (f", {len(stale)} pending rows with no miss" if stale else ""))
        return 1
    if misses:
        print(f"model: OPEN, {summary}; {len(misses)} missed, every one listed in {args.pending}")
        return 0
    print(f"model: PASS, {summary}; the model agrees with the extracted slice")
    return 0
