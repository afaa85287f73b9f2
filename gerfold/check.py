"""Prediction check: the sizer's figures in a design file against ngspice on the emitted netlist."""

import math
import os
import sys
import tomllib
from dataclasses import dataclass

from gerfold import benches, budget, decompose, design, records, sizer, spec as specs
from gerfold.circuit import tap_net

ERROR_BAND = 0.25          # of the error row's limit, for a figure near zero by design
SIGN_FLOOR = 0.1           # mV, a predicted error beyond this must have the simulated sign
NOT_SIMULATED = {"area": "the area model is held to the built layouts by tests/test_area.py"}
PENDING = "gerfold:check:"   # key of a listed miss in signoff/pending, followed by the figure


class CheckError(Exception):
    pass


@dataclass
class Line:
    figure: str
    point: str
    predicted: float
    simulated: float | None
    ok: bool
    note: str = ""
    bound: bool = False    # the prediction is an upper bound, not a figure
    listed: bool = False   # a miss listed in signoff/pending

    def text(self):
        simulated = "-" if self.simulated is None else f"{self.simulated:.5g}"
        if self.simulated is None or self.simulated == 0 or self.bound:
            ratio = "-"
        else:
            ratio = f"{self.predicted / self.simulated:.3f}"
        verdict = "ok" if self.ok else ("MISS, listed" if self.listed else "MISS")
        note = f"  {self.note}" if self.note else ""
        return (f"{self.figure:<26} {self.point:<20} {self.predicted:>10.5g} {simulated:>10} "
                f"{ratio:>7}  {verdict}{note}")


# RULES
agree = budget.agree     # within 25 % of the simulated figure, signs included


def error_agrees(predicted, simulated, limit):
    """(ok, note) for a crossing error, which is near zero by design."""
    if abs(predicted - simulated) > ERROR_BAND * limit:
        return False, f"apart by {abs(predicted - simulated):.3f} mV, more than {ERROR_BAND * limit:g}"
    if abs(predicted) > SIGN_FLOOR and predicted * simulated <= 0:
        return False, "the sign differs"
    return True, ""


# PREDICTIONS
@dataclass
class Prediction:
    name: str
    kind: str
    crossing: str | None
    limit: float | None    # the error row's bound
    sense: int | None      # slope rows: sign of d(P - N)/dVIN
    values: dict           # {(corner, slice_pos): figure}


def _points(table, name, corners, positions, path):
    found = {}
    for corner in corners:
        figures = table.get(corner)
        if figures is None:
            raise CheckError(f"{path}: {name} has no figure at {corner}")
        if not isinstance(figures, list) or len(figures) != len(positions):
            raise CheckError(f"{path}: {name}.{corner} has {figures!r} where "
                             f"{len(positions)} figures, one a slice position, belong")
        for position, figure in zip(positions, figures):
            if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
                raise CheckError(f"{path}: {name}.{corner} holds {figure!r}, not a number")
            found[(corner, position)] = float(figure)
    return found


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None


def predictions(path, chosen_spec):
    """{row name: Prediction} of every binding row of the specification, from a design file."""
    data = _read(path)
    table = data.get("predicted")
    if not isinstance(table, dict):
        raise CheckError(f"{path}: no predicted figures (run gerfold size)")
    found = {}
    for row in chosen_spec.rows:
        if row.stretch:
            continue
        kind, crossing = sizer.row_kind(row)
        if kind in NOT_SIMULATED:
            continue
        entry = table.get(row.name)
        if not isinstance(entry, dict):
            raise CheckError(f"{path}: no prediction for the row {row.name}")
        positions = list(row.slice_pos or (0,))
        values = _points(entry, f"predicted.{row.name}", chosen_spec.corners, positions, path)
        sense = None
        if kind == "slope":
            sense = entry.get("sense")
            if sense not in (1, -1, 0) or isinstance(sense, bool):
                raise CheckError(f"{path}: predicted.{row.name} has no sense of 1, -1 or 0")
        limit = None
        if kind == "error":
            limit = max(abs(v) for v in (row.low, row.high) if v is not None)
        found[row.name] = Prediction(row.name, kind, crossing, limit, sense, values)
    return found


def drops(path, chosen_spec):
    """{figure: Prediction} of the load drop at every direct crossing, from a design file."""
    table = _read(path).get("predicted_drop")
    if not isinstance(table, dict):
        raise CheckError(f"{path}: no predicted load drops (run gerfold size)")
    found = {}
    for crossing in sizer.DROP_CROSSINGS:
        entry = table.get(crossing)
        if not isinstance(entry, dict):
            raise CheckError(f"{path}: no predicted load drop at {crossing}")
        values = _points(entry, f"predicted_drop.{crossing}", chosen_spec.corners,
                         sizer.DROP_POSITIONS, path)
        found[f"drop_{crossing}"] = Prediction(f"drop_{crossing}", "drop", crossing, None, None, values)
    return found


# PARASITICS
def stamp(prepared, chosen, found):
    """Loads the prepared cell with the wiring, P-N coupling and drain diffusions that the
    sizer's model assumed (sizer.parasitics), so that ngspice sees the same nodes."""
    nets = {node: net for net, node in budget.NODE_NETS.items()}
    nets.update({tap_net(tap).lower(): tap_net(tap).lower() for tap in chosen.used_taps})

    # drains on the output nodes, per finger as the sizer counts them
    for node, fingers in found["diffusion"].items():
        net = nets[node]
        counted = {}
        for model, width, area, perimeter in fingers:
            counted.setdefault(model, []).append((width, area, perimeter))
        for device in prepared.devices.values():
            if device.model not in counted:
                continue
            for element in device.fingers:
                if element.nodes[0] != net:
                    continue
                count = int(decompose.number(element.params.get("nf", "1"), device.name))
                if len(counted[device.model]) < count:
                    raise CheckError(f"the netlist has more {device.model} drains on {net} than "
                                     "the sizer counts")
                width, area, perimeter = counted[device.model][0]
                if abs(decompose.number(element.params["w"], device.name) / count - width) > 1e-6:
                    raise CheckError(f"{device.name}: fingers of {width:g} um in the sizer's "
                                     "diffusions, not the netlist's")
                element.params["ad"] = f"{area * count:.6g}"
                element.params["pd"] = f"{perimeter * count:.6g}"
                counted[device.model] = counted[device.model][count:]
        left = {model: len(rest) for model, rest in counted.items() if rest}
        if left:
            raise CheckError(f"the netlist has fewer drains on {net} than the sizer counts "
                             f"({', '.join(f'{n} {m}' for m, n in left.items())} left)")

    for node, value in found["wiring"].items():
        prepared.elements.append(decompose.Element((f"wire_{node}",), "c", [nets[node], "0"],
                                                   value=f"{value:.6g}"))
    for output, value in found["coupling"].items():
        p, n = (pin.lower() for pin in benches.OUTPUTS[output])
        prepared.elements.append(decompose.Element((f"couple_{output}",), "c", [p, n],
                                                   value=f"{value:.6g}"))
    return prepared


# SIMULATED FIGURES
def simulated(results):
    """{(corner, slice_pos): {crossing: terms}} of the sensitivity runs."""
    return {(corner, position): crossings for corner, position, crossings in results}


def load_drop(row, output):
    """VDD less the mean of an output pair (mV), from the voltages across its two load strings,
    or None when the run has no string from VDD to a pin of the output."""
    found = []
    for pin in benches.OUTPUTS[output]:
        first, second = sorted((pin.lower(), "vdd"))
        volts = row.get(f"v:R({first},{second})")
        if volts is None:
            return None
        found.append(volts if first == "vdd" else -volts)
    return sum(found) / len(found) * 1000


def figure(kind, crossing, terms):
    """The simulated figure of a row kind, or None when the run has none."""
    if kind == "supply":
        first = next(iter(terms.values()))
        return first["supply_peak_ua"]
    row = terms.get(crossing)
    if row is None:
        return None
    if kind == "error":
        return row["zc_mv"] if row["found"] else None
    if kind == "drop":
        return load_drop(row, crossing[0]) if row["found"] else None
    return {"sigma": row["sigma"], "slope": row["slope"], "bandwidth": row["bw_mhz"]}[kind]


def compare(found, runs):
    """Lines of every predicted figure at every run's corner and position."""
    lines = []
    for prediction in found.values():
        name = prediction.name
        for (corner, position), terms in runs.items():
            point = f"{corner} slice_pos {position}"
            if (corner, position) not in prediction.values:
                continue
            if prediction.crossing and prediction.crossing not in terms:
                continue
            predicted = prediction.values[(corner, position)]
            measured = figure(prediction.kind, prediction.crossing, terms)
            if measured is None:
                lines.append(Line(name, point, predicted, None, False, "no figure from ngspice"))
                continue
            if prediction.kind == "error":
                ok, note = error_agrees(predicted, measured, prediction.limit)
            elif prediction.kind == "slope":
                if prediction.sense == 0:
                    lines.append(Line(name, point, predicted, measured, False,
                                      "the predicted sense differs between corners"))
                    continue
                predicted *= prediction.sense
                ok, note = agree(predicted, measured), ""
            else:
                ok, note = agree(predicted, measured), ""
            lines.append(Line(name, point, predicted, measured, ok, note))
    return lines


# INL
def _entries(found, runs):
    """The predicted rows at the simulated points, as sizer.inl_budget takes them."""
    entries = []
    for prediction in found.values():
        values = {point: value for point, value in prediction.values.items()
                  if point in runs and prediction.crossing in runs[point]}
        if values:
            entries.append({"row": specs.Row(prediction.name, "", None, None, "", ""),
                            "kind": prediction.kind, "values": values})
    return entries


def simulated_inl(found, runs, half_lsb):
    """The INL terms (mV, V/V) from the ngspice figures, at 3 sigma, as the sizer sums them."""
    folder, slopes, ladder = [], [], []
    for prediction in found.values():
        for point, terms in runs.items():
            row = terms.get(prediction.crossing) if prediction.crossing else None
            if row is None or point not in prediction.values:
                continue
            if prediction.kind == "error":
                if not row["found"]:
                    raise CheckError(f"no crossing {prediction.crossing} at {point[0]} slice_pos "
                                     f"{point[1]}, so no INL")
                folder.append(abs(row["zc_mv"]) + 3 * row["sigma"])
            elif prediction.kind == "slope":
                slopes.append(abs(row["slope"]))
    for terms in runs.values():
        for row in terms.values():
            ladder += [abs(value) for key, value in row.items() if key.startswith("tap_error_mv:")]
    if not folder or not slopes or not ladder:
        raise CheckError("the INL sum needs crossing errors, slopes and tap errors from ngspice")
    total = max(ladder) + max(folder)
    least = min(slopes)
    return {"ladder_mv": max(ladder), "folder_mv": max(folder), "sum_mv": total,
            "least_slope": least, "comparator_allowed_mv": (half_lsb * 1e3 - total) * least}


def compare_inl(found, runs, chosen_spec):
    try:
        ours = sizer.inl_budget(_entries(found, runs), chosen_spec)
    except sizer.SizerError as error:
        raise CheckError(str(error)) from None
    theirs = simulated_inl(found, runs, chosen_spec.half_lsb)
    lines = []
    # The ladder term is an allowance for what the model leaves out (wire resistance), not a
    # prediction, so ngspice's tap errors must stay under it.
    ok = theirs["ladder_mv"] <= ours["ladder_mv"]
    lines.append(Line("inl.ladder_mv", "worst", ours["ladder_mv"], theirs["ladder_mv"], ok,
                      "an allowance, which the simulated tap error must not exceed", bound=True))
    for term in ("folder_mv", "least_slope", "sum_mv", "comparator_allowed_mv"):
        lines.append(Line(f"inl.{term}", "worst", ours[term], theirs[term],
                          agree(ours[term], theirs[term])))
    return lines


# LISTED MISSES
def pending(path):
    """{figure pattern: reason} of the check's rows in a pending list."""
    try:
        return records.pending(path, PENDING)
    except records.RecordError as error:
        raise CheckError(str(error)) from None


def settle(lines, listed, whole):
    """Marks the misses that a pending row lists, and returns the rows that list nothing.

    A row can only be judged stale on a whole run, every corner, position and crossing.
    """
    return records.settle(lines, listed, whole, lambda line: line.figure)


# RUN
def run(chosen, chosen_spec, design_path, netlist, corners, positions, crossings, jobs, report=None):
    """Lines of every predicted figure against ngspice, at the corners, positions and crossings."""
    found = predictions(design_path, chosen_spec)
    found_drops = drops(design_path, chosen_spec)
    if not os.path.isfile(netlist):
        raise CheckError(f"{netlist}: no emitted netlist (run gerfold emit)")
    try:
        prepared = decompose.prepare(netlist, netlist, chosen, any_order=True)
        stamp(prepared, chosen, sizer.parasitics(chosen))
        results, _ = decompose.run(chosen, netlist, netlist, corners, positions, jobs,
                                   crossings=crossings, report=report, prepared=prepared,
                                   impedances=False)
    except (decompose.DecomposeError, sizer.SizerError, budget.BudgetError) as error:
        raise CheckError(str(error)) from None
    runs = simulated(results)
    lines = compare(found, runs)
    lines += compare(found_drops, runs)
    lines += compare_inl(found, runs, chosen_spec)
    return lines


def command(args):
    chosen = design.load(args.design)
    try:
        chosen_spec = specs.load(args.spec)
    except specs.SpecError as error:
        raise CheckError(str(error)) from None
    listed = pending(args.pending)
    corners = args.corners or list(chosen_spec.corners)
    crossings = args.crossings or [name for name, _, _ in benches.crossings(chosen)]
    jobs = args.jobs or len(os.sched_getaffinity(0))

    def report(message):
        print(f"check: {message}", file=sys.stderr, flush=True)

    lines = run(chosen, chosen_spec, args.design, args.netlist, corners, args.slice_pos,
                crossings, jobs, report)
    whole = (set(corners) == set(chosen_spec.corners) and set(args.slice_pos) >= {0, 6}
             and set(crossings) == set(budget.CROSSINGS))
    stale = settle(lines, listed, whole)
    print(f"{'figure':<26} {'point':<20} {'predicted':>10} {'ngspice':>10} {'ratio':>7}  verdict")
    for line in lines:
        print(line.text())
    for kind, reason in NOT_SIMULATED.items():
        print(f"{kind}: not an ngspice figure; {reason}")
    for pattern in stale:
        print(f"{PENDING}{pattern} is listed in {args.pending}, but nothing under it misses")
    misses = [line for line in lines if not line.ok]
    open_misses = [line for line in misses if not line.listed]
    for name in dict.fromkeys(line.figure for line in open_misses):
        print(f"check: {name} missed and not listed in {args.pending}")
    summary = (f"{len(lines)} figures at {', '.join(corners)}, slice_pos "
               f"{' '.join(str(p) for p in args.slice_pos)}")
    if open_misses or stale:
        print(f"check: FAIL, {summary}; {len(open_misses)} missed outside {args.pending}"
              + (f", {len(stale)} pending rows with no miss" if stale else ""))
        return 1
    if misses:
        print(f"check: OPEN, {summary}; {len(misses)} missed, every one listed in {args.pending}")
        return 0
    print(f"check: PASS, {summary}; every one agrees")
    return 0
