"""The datasheet of the slice, from signoff's report and the design file."""

import csv
import fnmatch
import io
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field

from gerfold import benches, circuit, design, records

REPORT = "build/signoff/fold_slice/report.json"
DESIGN = "designs/fold_slice.toml"
TRANSFER = "build/model/tt_sp0/extracted.csv"
CONFIG = "signoff/fold_slice.toml"
PENDING = "signoff/pending"
OUT = "build/datasheet"
VALUES = os.path.join("spec", "values.csv")   # beside report.json
IMAGES = "datasheet"                          # beside datasheet.rst, and its name in the text
LARGEST_PNG = 100_000                         # bytes
FIGURE_SIZE = (8, 3.8)                        # in
DPI = 100
GENERATOR = "python3 -m gerfold datasheet"
PROJECT = "gerfold:"                          # the pending list's own rows, beside signoff's

TRANSFER_HEADER = ["vin_v", "diff_a_v", "diff_i_v", "diff_b_v"]
OUTPUTS = {"a": "A", "i": "I", "b": "B"}

# the views of the slice, and the key of each one's row in the pending list
VIEWS = (
    ("LEF of the slice", "lef/fold_slice.lef", "gerfold:lef"),
    ("LEF of the bias cell", "lef/bias.lef", "gerfold:lef"),
    ("Verilog-A model", "va/fold_slice.va", "gerfold:veriloga"),
    ("Verilog-A model parameters", "va/fold_slice_params.spice", "gerfold:veriloga"),
    ("model against the extracted slice", "doc/model.rst", "gerfold:veriloga"),
    ("datasheet", "doc/datasheet.rst", "gerfold:datasheet"),
)

# words for the design file's INL budget
INL_TERMS = {
    "ladder_mv": ("ladder allowance", "mV"),
    "folder_mv": ("folder term, the largest error plus 3 sigma", "mV"),
    "sum_mv": ("sum before the comparator", "mV"),
    "limit_mv": ("limit, half an LSB", "mV"),
    "comparator_allowed_mv": ("left for the comparator, at its own input", "mV"),
    "least_slope": ("least slope, which refers the comparator to the input", "V/V"),
    "met": ("sum within the limit", ""),
}

SIZING = ("r_load_ohm", "r_int_ohm", "tail_current_a", "bleed_ratio", "area_um2",
          "area_reserve_um2")
BIAS_DEVICES = ("nsink", "pref", "amp_in", "amp_load", "amp_tail", "amp_ref")

# PLOTS AND CAPTIONS
PLOTTED = (("error", "Systematic zero-crossing error", "error (mV)"),
           ("slope", "Differential slope at the crossing", "slope (V/V)"),
           ("bandwidth", "-3 dB bandwidth at the crossing bias", "bandwidth (MHz)"),
           ("sigma", "Zero-crossing offset sigma", "sigma (mV)"))
CAPTIONS = {
    "transfer": "The three differential outputs of the extracted slice over the input sweep, at "
                "tt and slice_pos 0. The ticks on the zero line mark the ideal crossings.",
    "error": "The systematic zero-crossing error of every crossing at every corner and slice "
             "position, against its limits.",
    "slope": "The slope of every crossing at every corner and slice position, against its least "
             "value.",
    "bandwidth": "The bandwidth of every crossing at every corner and slice position, against "
                 "its least value.",
    "sigma": "The offset sigma of every crossing over {samples} at every corner and slice "
             "position, against its largest value.",
}


class DatasheetError(Exception):
    pass


# READING
def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def _record(function, *args):
    try:
        return function(*args)
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None


def sha256(path):
    return _record(records.sha256, path)


def _finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def _rounding(text):
    """Half a unit of the last printed digit of a number."""
    mantissa, _, exponent = text.lower().partition("e")
    places = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (-places + (int(exponent) if exponent else 0))


# ROW DEFINITIONS
@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    about: str
    low: float | None
    high: float | None
    stretch: bool
    own: bool             # from the project's configuration, not the locked specification
    positions: tuple      # slice positions the row is held at


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def _row(entry, where, own):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"{where}: a [[spec]] row without a name")
    for key in ("unit", "about"):
        if not isinstance(entry.get(key), str):
            raise DatasheetError(f"{where}: row {name} has no {key}")
    low, high = entry.get("min"), entry.get("max")
    if low is None and high is None:
        raise DatasheetError(f"{where}: row {name} has no limit")
    positions = entry.get("at", {}).get("slice_pos", [])
    return Row(name, entry["unit"], entry["about"],
               None if low is None else float(low), None if high is None else float(high),
               bool(entry.get("stretch", False)), own, tuple(positions))


def read_rows(config, root="."):
    """The rows of the locked specification and our own, and the locked corners."""
    data = _read_toml(config)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not includes:
        raise DatasheetError(f"{config}: includes no locked specification")
    rows, corners = [], []
    for include in includes:
        path = os.path.join(root, include)
        locked = _read_toml(path)
        rows += [_row(entry, path, False) for entry in locked.get("spec", [])]
        for entry in locked.get("corner", []):
            try:
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), entry.get("res", "typical"),
                                      entry.get("cap", "typical")))
            except KeyError as error:
                raise DatasheetError(f"{path}: a corner without {error.args[0]}") from None
    if not any(not row.stretch for row in rows):
        raise DatasheetError(f"{config}: the locked specification holds no row")
    if not corners:
        raise DatasheetError(f"{config}: the locked specification names no corner")
    rows += [_row(entry, config, True) for entry in data.get("spec", [])]
    names = [row.name for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DatasheetError(f"{config}: rows defined twice: {', '.join(doubled)}")
    return rows, corners


def pending(path):
    """{key pattern: reason} of a pending list, in its order."""
    return _record(records.pending, path)


def listed(key, rows):
    """The pattern of the pending list that holds key, an exact one first, or None."""
    if key in rows:
        return key
    return next((pattern for pattern in rows if fnmatch.fnmatchcase(key, pattern)), None)


# REPORT
ITEM = re.compile(r"(?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^()]*)\) at (?P<where>.+?)"
                  r"(?:, (?P<statistic>[\w/]+) of (?P<samples>\d+) samples)?"
                  r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+)"
                  r"(?:, (?P<outside>\d+) outside)?)?")
LIMIT = re.compile(r"(?:at least (?P<low>\S+?))?(?:, )?(?:at most (?P<high>\S+))?")
STRETCH_NOTE = re.compile(r"stretch row (\w+), not measured: (.+)")
STRETCH_MEASURED = re.compile(r"stretch row (\w+), (met|missed): (.+)")


@dataclass
class Result:
    row: Row
    state: str                  # met, pending, missed, or stretch with its own words
    value: float | None = None
    where: str = ""
    samples: int | None = None
    reason: str = ""
    pattern: str = ""           # the pending row that holds it

    @property
    def margin(self):
        return None if self.value is None else margin(self.value, self.row.low, self.row.high)


def margin(value, low, high):
    """Distance inside the limit, negative past it."""
    inside = [value - low] if low is not None else []
    inside += [high - value] if high is not None else []
    return min(inside)


def worst(values, low, high):
    """The entry (value, ...) nearest to or furthest past the limit; the first of equals."""
    return min(values, key=lambda entry: margin(entry[0], low, high))


def parse_limit(text, where):
    match = LIMIT.fullmatch(text)
    if not match or (match.group("low") is None and match.group("high") is None):
        raise DatasheetError(f"{where}: can't read the limit {text!r}")
    low, high = match.group("low"), match.group("high")
    return (None if low is None else _finite(low, where),
            None if high is None else _finite(high, where))


def parse_item(text, where):
    """The figures of a spec item's text, as a dict."""
    match = ITEM.fullmatch(text or "")
    if not match:
        raise DatasheetError(f"{where}: can't read the item {text!r}")
    found = {"text": match.group("value"), "unit": match.group("unit"),
             "value": _finite(match.group("value"), where),
             "limit": parse_limit(match.group("limit"), where), "where": match.group("where"),
             "samples": int(match.group("samples")) if match.group("samples") else None,
             "count": int(match.group("count")) if match.group("count") else 1}
    return found


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key in ("version", "name", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def read_values(path, units):
    """{row: [(value, where, netlist)]} of signoff's values.csv, in its order."""
    try:
        lines = records.values(path)
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None
    found = {}
    for number, (row, place, value, unit, netlist) in enumerate(lines, 2):
        where = f"{path}:{number}"
        if row not in units:
            raise DatasheetError(f"{where}: {row} is not a row of the specification")
        if unit != units[row]:
            raise DatasheetError(f"{where}: {row} in {unit}, where the row is in {units[row]}")
        found.setdefault(row, []).append((value, place, netlist))
    return found


def results(report, rows, values, listing, report_path):
    """The state of every row, from the report's spec items and the pending list."""
    spec = report["checks"]["spec"]
    items = {}
    for item in spec["items"]:
        if isinstance(item, dict) and "name" in item:
            items[item["name"]] = item
    notes = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.fullmatch(note)
        if match:
            notes[match.group(1)] = match.group(2)
            continue
        # a measured stretch row gates nothing, so signoff gives it as a note, not an item
        match = STRETCH_MEASURED.fullmatch(note)
        if match and match.group(1) not in items:
            items[match.group(1)] = {"name": match.group(1), "text": match.group(3),
                                     "status": "pass" if match.group(2) == "met" else "fail"}

    found = []
    for row in rows:
        where = f"{report_path}: spec item {row.name}"
        item = items.get(row.name)
        if item is None:
            if row.stretch and row.name in notes:
                found.append(Result(row, "stretch, not measured", reason=notes[row.name]))
                continue
            raise DatasheetError(f"{report_path}: no spec item for the row {row.name}")

        figures = parse_item(item.get("text"), where)
        if figures["unit"] != row.unit:
            raise DatasheetError(f"{where}: in {figures['unit']}, where the row is in {row.unit}")
        if figures["limit"] != (row.low, row.high):
            raise DatasheetError(f"{where}: the limit differs from the row's")
        if f"spec.{row.name}" not in report["figures"]:
            raise DatasheetError(f"{report_path}: no figure spec.{row.name}")
        held = _finite(report["figures"][f"spec.{row.name}"], f"{report_path}: spec.{row.name}")
        tolerance = _rounding(figures["text"]) * 1.001
        if abs(held - figures["value"]) > tolerance:
            raise DatasheetError(f"{where}: {figures['text']} in the text, {held} in the figures")

        # the worst of values.csv must be the report's
        entries = values.get(row.name, [])
        if len(entries) != figures["count"]:
            raise DatasheetError(f"{report_path}: {figures['count']} values of {row.name}, "
                                 f"{len(entries)} in {VALUES}")
        least = worst(entries, row.low, row.high)
        if abs(least[0] - figures["value"]) > tolerance:
            raise DatasheetError(f"{VALUES}: the worst {row.name} is {least[0]:g}, "
                                 f"the report gives {figures['text']}")

        result = Result(row, "", held, figures["where"], figures["samples"])
        status = item.get("status")
        key = f"{report['name']}:spec:{row.name}"
        pattern = listed(key, listing)
        if status == "pass":
            result.state = "met"
        elif status == "fail" and (pattern or item.get("pending")):
            if not pattern:
                raise DatasheetError(f"{report_path}: {row.name} is pending in the report, "
                                     f"but the pending list holds no {key}")
            result.state, result.reason, result.pattern = "pending", listing[pattern], pattern
        elif status == "fail":
            result.state = "missed"
        else:
            raise DatasheetError(f"{where}: unknown status {status!r}")
        if row.stretch:
            result.state = f"stretch, {result.state}"
        found.append(result)
    return found


def split_where(text, corners):
    """(corner, {parameter: value}) of a values.csv place such as 'tt slice_pos=0, sigma of
    40 samples', or (None, {}) for one that names no corner."""
    words = text.split(",")[0].split()
    if not words or words[0] not in corners:
        return None, {}
    parameters = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            return None, {}
        parameters[name] = value
    return words[0], parameters


def read_transfer(path):
    """The columns of the extracted transfer at tt, slice_pos 0."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not lines or [word.strip() for word in lines[0]] != TRANSFER_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(TRANSFER_HEADER)}")
    columns = [[] for _ in TRANSFER_HEADER]
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(TRANSFER_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(TRANSFER_HEADER)} fields")
        for column, text in zip(columns, line):
            column.append(_finite(text, f"{path}:{number}"))
    vin = columns[0]
    if len(vin) < 2:
        raise DatasheetError(f"{path}: fewer than two sweep points")
    if any(later <= earlier for earlier, later in zip(vin, vin[1:])):
        raise DatasheetError(f"{path}: vin_v does not rise")
    return dict(zip(TRANSFER_HEADER, columns))


# RUN
def commit(root="."):
    """(commit, [paths where the work tree differs from it])."""
    return _record(records.commit, root)


def views(root, listing):
    """(view, path, state) of every view, as the tree has it."""
    found = []
    for name, path, key in VIEWS:
        if key == "gerfold:datasheet":
            state = "this document"
            if key in listing:
                state += f", though the pending list still holds {key}"
        elif os.path.isfile(os.path.join(root, path)):
            state = "present"
            if key in listing:
                state += f", though the pending list still holds {key}"
        elif key in listing:
            state = f"open ({key}): {listing[key]}"
        else:
            raise DatasheetError(f"{path} is missing and the pending list holds no {key}")
        found.append((name, path, state))
    return found


# NUMBERS
def number(value, digits=4):
    """A measured figure to digits significant places, without trailing zeros."""
    if value == 0:
        return "0"
    scale = math.floor(math.log10(abs(value)))
    if scale >= 6 or scale < -4:
        return f"{value:.{digits - 1}e}"
    text = f"{value:.{max(0, digits - 1 - scale)}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _design_number(value):
    return f"{value:g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{_design_number(low)} to {_design_number(high)}"
    if low is not None:
        return f"at least {_design_number(low)}"
    return f"at most {_design_number(high)}"


# PLOTS
CORNER_COLOURS = ("#1f77b4", "#2ca02c", "#d62728", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")
POSITION_MARKERS = ("o", "^", "s", "D", "v")
AXES = [0.085, 0.15, 0.72, 0.76]       # left, bottom, width, height, with room for the legend


def _figure():
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.add_axes(AXES)


def _png(figure, axes, handles, footer):
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5),
                frameon=False)
    figure.text(0.995, 0.012, footer, ha="right", va="bottom", fontsize=6, color="#666666")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Software": None, "Comment": f"{GENERATOR}; {footer}"})
    return buffer.getvalue()


def transfer_plot(transfer, chosen, footer):
    from matplotlib.lines import Line2D

    figure, axes = _figure()
    colours = dict(zip(OUTPUTS, CORNER_COLOURS))
    axes.axhline(0, color="#444444", linewidth=0.6)
    handles = []
    for output, colour in colours.items():
        millivolts = [value * 1000 for value in transfer[f"diff_{output}_v"]]
        handles += axes.plot(transfer["vin_v"], millivolts, color=colour, linewidth=1.3,
                             label=f"OUT{OUTPUTS[output]}_P - OUT{OUTPUTS[output]}_N")
    for _, output, ideal in benches.crossings(chosen):
        axes.plot([ideal], [0], marker="|", markersize=12, markeredgewidth=1.4,
                  color=colours[output])
    handles.append(Line2D([], [], linestyle="none", marker="|", markersize=10,
                          markeredgewidth=1.4, color="#444444", label="ideal crossing"))
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Extracted slice at tt, slice_pos 0", fontsize=10)
    axes.set_xlim(transfer["vin_v"][0], transfer["vin_v"][-1])
    axes.grid(True, color="#eeeeee", linewidth=0.5)
    return _png(figure, axes, handles, footer)


def family(rows, prefix):
    return [row for row in rows if row.name.startswith(prefix + "_")]


def corner_plot(chosen_rows, values, corners, title, label, footer):
    """Every value of each row by corner and slice position, with the rows' limits."""
    from matplotlib.lines import Line2D

    placed = {}
    for index, row in enumerate(chosen_rows):
        entries = values.get(row.name)
        if not entries:
            raise DatasheetError(f"{VALUES}: no values of {row.name}")
        for value, place, _ in entries:
            corner, parameters = split_where(place, corners)
            if corner is None or "slice_pos" not in parameters:
                raise DatasheetError(f"{VALUES}: {row.name} at {place!r} names no corner "
                                     f"and slice position")
            placed.setdefault((corner, parameters["slice_pos"]), []).append((index, value))
    positions = sorted({position for _, position in placed}, key=int)
    if len(positions) > len(POSITION_MARKERS) or len(corners) > len(CORNER_COLOURS):
        raise DatasheetError(f"{title}: more corners or slice positions than the plot draws")

    # corners side by side at each crossing, the first slice position filled
    figure, axes = _figure()
    spread = 0.7 / len(corners)
    for (corner, position), points in sorted(placed.items()):
        place, order = corners.index(corner), positions.index(position)
        shift = ((place - (len(corners) - 1) / 2) * spread
                 + (order - (len(positions) - 1) / 2) * spread * 0.4)
        colour = CORNER_COLOURS[place]
        filled = order == 0
        axes.scatter([index + shift for index, _ in points], [value for _, value in points],
                     s=18, marker=POSITION_MARKERS[order], linewidths=0.9,
                     edgecolors=colour, facecolors=colour if filled else "none", zorder=3)
    for index, row in enumerate(chosen_rows):
        for bound in (row.low, row.high):
            if bound is not None:
                axes.hlines(bound, index - 0.45, index + 0.45, color="#000000", linewidth=1.3)

    names = [row.name.split("_", 1)[1] for row in chosen_rows]
    axes.set_xticks(range(len(chosen_rows)))
    axes.set_xticklabels(names, fontsize=8)
    axes.set_xlim(-0.6, len(chosen_rows) - 0.4)
    for edge in range(1, len(names)):
        if names[edge][0] != names[edge - 1][0]:
            axes.axvline(edge - 0.5, color="#cccccc", linewidth=0.6)
    axes.set_xlabel("crossing")
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=10)
    axes.grid(True, axis="y", color="#eeeeee", linewidth=0.5)

    handles = [Line2D([], [], linestyle="none", marker="o", markersize=5, color=colour,
                      label=corner) for corner, colour in zip(corners, CORNER_COLOURS)]
    handles += [Line2D([], [], linestyle="none", marker=POSITION_MARKERS[order],
                       markersize=5, markeredgecolor="#444444",
                       markerfacecolor="#444444" if order == 0 else "none",
                       label=f"slice_pos {position}") for order, position in enumerate(positions)]
    handles.append(Line2D([], [], color="#000000", linewidth=1.3, label="limit"))
    return _png(figure, axes, handles, footer)


# TEXT
def _table(heads, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [heads] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def _section(title, mark="-"):
    return [title, mark * len(title), ""]


def _spec_table(chosen, flagged=()):
    lines = []
    for result in chosen:
        row = result.row
        value = "-" if result.value is None else number(result.value)
        where = result.where or "-"
        margin_text = "-" if result.margin is None else number(result.margin)
        state = result.state + (", see the note below" if row.name in flagged else "")
        lines.append([row.name, row.about, limit_text(row.low, row.high), value, row.unit, where,
                      margin_text, state])
    return _table(["row", "description", "limit", "worst", "unit", "at", "margin", "state"],
                  lines, [12, 30, 10, 8, 6, 14, 8, 10])


def _reasons(chosen, listing):
    """Each pending row once, with the rows it holds, and each stretch row's reason."""
    groups = {}
    for result in chosen:
        if result.state.endswith("pending"):
            groups.setdefault(result.pattern, []).append(result.row.name)
    text = []
    for pattern, names in groups.items():
        text.append(f"- ``{pattern}`` ({', '.join(names)}): {listing[pattern]}")
    for result in chosen:
        if result.state == "stretch, not measured":
            text.append(f"- {result.row.name}, not measured: {result.reason}")
    return text + ([""] if text else [])


def noted(chosen, listing):
    """[(row, key)] of the project's pending rows whose key ends in the name of a met row."""
    found = []
    for result in chosen:
        if result.state not in ("met", "stretch, met"):
            continue
        name = result.row.name
        for key in listing:
            if key.startswith(PROJECT) and key.endswith((f":{name}", f"_{name}")):
                found.append((name, key))
    return found


def _notes(notes, listing):
    if not notes:
        return []
    lines = [f"- ``{key}`` ({name}): {listing[key]}" for name, key in notes]
    return ["Notes on met rows, from the pending list:", ""] + lines + [""]


def _device(name, mos):
    return [name, mos.model.replace("sky130_fd_pr__", ""), _design_number(mos.w),
            _design_number(mos.l), str(mos.nf)]


def _pins(ports):
    return _table(["pin", "direction", "use"],
                  [[port.name, port.direction, port.use] for port in ports], [30, 35, 35])


@dataclass
class Sheet:
    text: str
    images: dict = field(default_factory=dict)   # file name: PNG bytes


def build(report_path=REPORT, design_path=DESIGN, transfer_path=TRANSFER, config=CONFIG,
          pending_path=PENDING, root=".", invocation=GENERATOR):
    """The datasheet's text and images, or DatasheetError; nothing is written."""
    rows, corners = read_rows(config, root)
    listing = pending(pending_path)
    report = read_report(report_path)
    chosen = design.load(design_path)
    design_data = _read_toml(design_path)
    if report["name"] != chosen.cell:
        raise DatasheetError(f"{report_path} is of {report['name']}, the design of {chosen.cell}")
    values = read_values(os.path.join(os.path.dirname(report_path), VALUES),
                         {row.name: row.unit for row in rows})
    found = results(report, rows, values, listing, report_path)
    transfer = read_transfer(transfer_path)
    inl = design_data.get("inl", {})
    sizing = design_data.get("sizing", {})
    for key in INL_TERMS:
        if key not in inl:
            raise DatasheetError(f"{design_path}: no inl.{key}")
    for key in SIZING:
        if key not in sizing:
            raise DatasheetError(f"{design_path}: no sizing.{key}")
    areas = {}
    for cell in (chosen.cell, "bias"):
        if f"{cell}.area_um2" not in report["figures"]:
            raise DatasheetError(f"{report_path}: no figure {cell}.area_um2")
        areas[cell] = _finite(report["figures"][f"{cell}.area_um2"], f"{cell}.area_um2")
    present = views(root, listing)

    head, changed = commit(root)
    report_hash, design_hash = sha256(report_path), sha256(design_path)
    transfer_hash = sha256(transfer_path)
    at = f"commit {head[:7]}" + (" (work tree differs)" if changed else "")
    footer = (f"{GENERATOR}, {at}, signoff {report['version']} {report['verdict']}, "
              f"report sha256 {report_hash[:12]}")

    # IMAGES
    names = [corner.name for corner in corners]
    images = {"transfer.png": transfer_plot(transfer, chosen,
                                            f"{footer}, transfer sha256 {transfer_hash[:12]}")}
    for prefix, title, label in PLOTTED:
        members = [row for row in family(rows, prefix) if not row.own]
        if not members:
            raise DatasheetError(f"{config}: no {prefix} rows to plot")
        images[f"{prefix}.png"] = corner_plot(members, values, names, title, label, footer)
    for name, data in images.items():
        if len(data) > LARGEST_PNG:
            raise DatasheetError(f"{name} is {len(data)} bytes, over {LARGEST_PNG}")

    # TEXT
    title = f"{chosen.cell} datasheet"
    locked = [result for result in found if not result.row.own]
    own = [result for result in found if result.row.own]
    gating = [result for result in locked if not result.row.stretch]
    counts = {state: sum(result.state == state for result in gating)
              for state in ("met", "pending", "missed")}
    tally = f"{counts['met']} are met and {counts['pending']} pending"
    if counts["missed"]:
        tally = (f"{counts['met']} are met, {counts['pending']} pending and "
                 f"{counts['missed']} missed")
    unit = chosen.unit_model.replace("sky130_fd_pr__", "")
    text = [f".. Written by {GENERATOR} from signoff's report and the design file.", "",
            title, "=" * len(title), ""]
    text += [
        f"{chosen.cell} is the fine front end of the folding and interpolating converter on "
        f"{chosen.kit}, at a {_design_number(chosen.vdd)} V supply. Two "
        f"{len(chosen.taps_a)}-times folders (A and B) of cross-coupled "
        f"{chosen.pair.model.replace('sky130_fd_pr__', '')} pairs with {unit} loads fold the "
        f"input against the reference ladder. A resistive interpolator gives a third output (I) "
        f"between them, and a tracking bias cell sets every tail current.",
        "",
        f"The figures are from a run of signoff {report['version']} with the verdict "
        f"{report['verdict']}, and this datasheet was written from its report at {at}. Of the "
        f"{len(gating)} rows of the locked specification that gate the block, {tally}. The Run "
        f"section at the end names the files.",
        ""]

    text += _section("Pins")
    text += _pins(circuit.TOP_PORT_TABLE)

    text += _section("Operating conditions")
    text += _table(["quantity", "value"], [
        ["supply VDD", f"{_design_number(chosen.vdd)} V"],
        ["REFLO", f"{_design_number(chosen.reflo)} V"],
        ["REFHI", f"{_design_number(chosen.reflo + chosen.width)} V"],
        ["REFBOT, the bottom of the ladder extension", f"{_design_number(chosen.refbot)} V"],
        ["ladder", f"{chosen.segments} segments of {_design_number(chosen.tap_step * 1000)} mV "
                   f"from REFLO to REFHI, and {chosen.extension} below REFLO"],
        ["bias current into IBIAS", f"{_design_number(chosen.ibias * 1e6)} uA"],
        ["input VIN", "REFLO to REFHI"],
    ], [40, 60])
    positions = sorted({position for row in rows for position in row.positions})
    text += [f"Every simulated row is held at every corner below and at slice positions "
             f"{' and '.join(str(position) for position in positions)}. A slice position shifts "
             f"every reference up by that many ladder segments.", ""]
    text += _table(["corner", "devices", "temperature", "supply", "resistors and capacitors"],
                   [[corner.name, corner.process, f"{_design_number(corner.temp)} C",
                     f"{_design_number(corner.vdd)} V",
                     corner.res if corner.res == corner.cap else f"{corner.res}, {corner.cap}"]
                    for corner in corners])

    text += _section("Block")
    text += [f"Folder A takes taps {', '.join(map(str, chosen.taps_a))} of the ladder and folder "
             f"B taps {', '.join(map(str, chosen.taps_b))}, and each has a dummy pair "
             f"{-chosen.dummy_offset} taps below its first. Each load is {chosen.load_units} "
             f"{unit} units of {_design_number(chosen.unit_l)} um "
             f"({_design_number(sizing['r_load_ohm'] / 1000)} kOhm at tt), and each resistor of "
             f"the interpolator ring is {chosen.interpolator_units} units "
             f"({_design_number(sizing['r_int_ohm'] / 1000)} kOhm). The tail current is "
             f"{number(sizing['tail_current_a'] * 1e6)} uA at tt, and the bleed current is "
             f"{_design_number(sizing['bleed_ratio'])} times the tail current.", ""]
    text += _table(["device", "model", "W (um)", "L (um)", "fingers"],
                   [_device("input pair", chosen.pair), _device("tail", chosen.tail),
                    _device("bleed", chosen.bleed)])

    text += _section("Specification")
    text += ["Each row gives the worst figure over the corners and slice positions, where it "
             "was found, and its margin, which is negative past the limit."]
    netlists = sorted({entry[2] for entries in values.values() for entry in entries})
    if netlists == ["layout"]:
        text[-1] += " Every figure was simulated on the extracted netlist."
    else:
        text[-1] += (f" The figures come from the {', '.join(netlists)} netlists, where layout "
                     f"is the extracted one.")
    text += [""]
    notes = noted(locked, listing)
    text += _spec_table(locked, {name for name, _ in notes})
    reasons = _reasons(locked, listing)
    if reasons:
        text += ["The reasons of the open rows, from the pending list:", ""] + reasons
    text += _notes(notes, listing)

    text += _section("Plots")
    captions = dict(CAPTIONS, sigma=CAPTIONS["sigma"].format(samples=found_samples(found)))
    for name in images:
        text += [f".. figure:: {IMAGES}/{name}", "   :width: 100%", "",
                 f"   {captions[name.removesuffix('.png')]}", ""]

    text += _section("INL budget")
    text += ["The sizer's INL budget refers every term to the converter's input (Sizer, INL "
             "budget). It is a prediction of the design file, which gerfold check holds to "
             "ngspice on the emitted netlist, and no signoff row holds it.", ""]
    lines = []
    for key, value in inl.items():
        words, unit_text = INL_TERMS.get(key, (key, ""))
        shown = ("yes" if value else "no") if isinstance(value, bool) else number(value)
        lines.append([words, f"{shown} {unit_text}".strip()])
    text += _table(["term", "value"], lines, [60, 40])
    if not inl["met"] and "gerfold:inl" in listing:
        text += [f"The sum is open (``gerfold:inl``): {listing['gerfold:inl']}", ""]

    text += _section("Bias cell")
    text += [f"The bias cell holds the {chosen.extension} ladder segments from REFBOT to REFLO "
             f"across a string of {chosen.bias_units} units, so that every tail current times "
             f"the load stays the same over the corners. Its rows are our own, beside the locked "
             f"specification.", ""]
    notes = noted(own, listing)
    text += _spec_table(own, {name for name, _ in notes})
    text += _reasons(own, listing)
    text += _notes(notes, listing)
    text += _table(["device", "model", "W (um)", "L (um)", "fingers"],
                   [_device(f"bias.{name}", getattr(chosen, name)) for name in BIAS_DEVICES])
    text += ["The cell on its own has these pins. In the slice, AMP drives NBIAS.", ""]
    text += _pins(circuit.BIAS_PORT_TABLE)

    area_row = next((result for result in found if result.row.name == "area"), None)
    text += _section("Area")
    text += _table(["part", "area (um2)"], [
        [f"{chosen.cell}, bounding box", number(areas[chosen.cell], 6)],
        ["bias cell on its own, bounding box", number(areas["bias"], 6)],
        ["sizer's estimate of the slice", _design_number(sizing["area_um2"])],
        ["kept by the sizer for the parts to come", _design_number(sizing["area_reserve_um2"])],
    ], [60, 40])
    if area_row:
        text += [f"The area row allows {limit_text(area_row.row.low, area_row.row.high)} um2, and "
                 f"it is {area_row.state}.", ""]

    text += _section("Views")
    text += _table(["view", "file", "state"], [list(view) for view in present], [25, 25, 50])
    lef = report["checks"].get("lef")
    if lef:
        notes = "; ".join(lef.get("notes", []))
        text += [f"signoff's lef check: {lef.get('status')}" + (f" ({notes})" if notes else "")
                 + ".", ""]

    text += _section("Run")
    checks = ", ".join(f"{name} {check.get('status')}" for name, check in report["checks"].items())
    run = [["command", f"``{invocation}``"],
           ["commit", head + (f", and the work tree differs from it in {len(changed)} paths"
                              if changed else "")],
           ["signoff", f"{report['version']}, verdict {report['verdict']}, release "
                       f"{'yes' if report.get('release') else 'no'}"],
           ["checks", checks],
           ["report", f"{report_path} (sha256 ``{report_hash}``)"],
           ["design file", f"{design_path} (sha256 ``{design_hash}``)"],
           ["transfer", f"{transfer_path} (sha256 ``{transfer_hash}``)"]]
    if report.get("not_run"):
        run.append(["not run", ", ".join(map(str, report["not_run"]))])
    text += _table(["item", "value"], run, [15, 85])
    return Sheet("\n".join(text).rstrip("\n") + "\n", images)


def found_samples(found):
    counts = sorted({result.samples for result in found if result.samples})
    if not counts:
        return "no samples"
    return " or ".join(str(count) for count in counts) + " samples"


DESIGN_LINE = re.compile(r"^   \* - design file\n     - (\S+) \(sha256 ``([0-9a-f]{64})``\)$",
                         re.MULTILINE)


def recorded_design(text):
    """(path, sha256) of the design file that a datasheet describes."""
    match = DESIGN_LINE.search(text)
    if not match:
        raise DatasheetError("the datasheet records no design file")
    return match.group(1), match.group(2)


def write(sheet, out):
    folder = os.path.join(out, IMAGES)
    os.makedirs(folder, exist_ok=True)
    written = []
    for name, data in sheet.images.items():
        path = os.path.join(folder, name)
        with open(path, "wb") as handle:
            handle.write(data)
        written.append(path)
    path = os.path.join(out, "datasheet.rst")
    with open(path, "w") as handle:
        handle.write(sheet.text)
    return [path] + written


def command(args):
    invocation = (f"{GENERATOR} --report {args.report} --design {args.design} "
                  f"--transfer {args.transfer} --config {args.config} --pending {args.pending} "
                  f"--out {args.out}")
    sheet = build(args.report, args.design, args.transfer, args.config, args.pending,
                  invocation=invocation)
    for path in write(sheet, args.out):
        size = os.path.getsize(path)
        print(f"wrote {path} ({size} bytes)")
    return 0
