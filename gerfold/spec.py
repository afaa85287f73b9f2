import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal

SPEC = "specs/fold_slice.toml"
KEYS = {"converter": ("resolution", "input_range", "supply", "current_budget", "comparator_load"),
        "rows": ("limits",)}

RESOLUTION = 6            # two 4-times folders, 32 ladder segments, 16 outputs
SUPPLY_LOW, SUPPLY_HIGH = 1.0, 1.95
# 0.1 V of tail under the bottom pair's source, 0.35 V of pair and load over the top one's
HEADROOM = 0.45
MIN_TAIL = 8e-6           # A, the least tail current the sizer uses (four mirror fingers)
TAILS = 10                # eight pairs and two dummies
BIAS_BRANCH = 4e-6        # A
MAX_LOAD = 1e-12          # F

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "\u03bc": -6,
            "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
UNIT_NAMES = {"V": "volts", "A": "amperes", "F": "farads"}
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    slice_pos: tuple = ()
    stretch: bool = False          # reported, not binding
    statistic: str | None = None   # "sigma" over mismatch samples, else the figure itself


@dataclass(frozen=True)
class Spec:
    path: str
    resolution: int
    input_range: float      # V
    supply: float           # V
    current_budget: float   # A
    comparator_load: float  # F, on every output pin
    limits_path: str
    rows: tuple
    corners: tuple

    @property
    def lsb(self):
        return self.input_range / 2 ** self.resolution

    @property
    def half_lsb(self):
        return self.lsb / 2


def quantity(text, unit, where):
    name = UNIT_NAMES.get(unit, unit)
    if not isinstance(text, str):
        raise SpecError(f"{where}: expected {name} as a string such as '0.8 {unit}', got {text!r}")
    match = QUANTITY.fullmatch(text)
    if not match:
        raise SpecError(f"{where}: {text!r} is not a number with a unit")
    number, suffix = match.groups()
    if not suffix:
        raise SpecError(f"{where}: {text!r} has no unit, expected {name}")
    if not suffix.endswith(unit) or suffix[:-len(unit)] not in PREFIXES:
        raise SpecError(f"{where}: expected {name}, got {text!r}")
    # scaled as a decimal, so that "200 uA" reads as exactly 200e-6
    value = float(Decimal(number).scaleb(PREFIXES[suffix[:-len(unit)]]))
    if not math.isfinite(value):
        raise SpecError(f"{where}: {text!r} is not finite")
    return value


def _above(value, limit):
    # A value exactly on a limit must pass, though the supply less the headroom can round below it.
    return value > limit and not math.isclose(value, limit, rel_tol=1e-9)


def _table(data, key):
    if key not in data:
        raise SpecError(f"{key}: missing")
    table = data[key]
    if not isinstance(table, dict):
        raise SpecError(f"{key}: expected a table")
    for name in table:
        if name not in KEYS[key]:
            raise SpecError(f"{key}.{name}: unknown key (expected {', '.join(KEYS[key])})")
    for name in KEYS[key]:
        if name not in table:
            raise SpecError(f"{key}.{name}: missing")
    return table


def _text(entry, key, where, optional=False):
    value = entry.get(key)
    if value is None and optional:
        return None
    if not isinstance(value, str) or not value:
        raise SpecError(f"{where} has no {key}")
    return value


def _number(entry, key, where):
    value = entry.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                              or not math.isfinite(value)):
        raise SpecError(f"{where}: {key} {value!r} is not a finite number")
    return value


def _row(entry, where):
    name = _text(entry, "name", f"{where}: a row")
    where = f"{where}: row {name}"
    low, high = _number(entry, "min", where), _number(entry, "max", where)
    if low is None and high is None:
        raise SpecError(f"{where} has neither min nor max")
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where}: min {low} is above max {high}")
    at = entry.get("at", {})
    positions = at.get("slice_pos", []) if isinstance(at, dict) else None
    if not isinstance(positions, list) or not all(type(p) is int and p >= 0 for p in positions):
        raise SpecError(f"{where}: at.slice_pos must be a list of whole slice positions")
    return Row(name, _text(entry, "figure", where),
               None if low is None else float(low), None if high is None else float(high),
               _text(entry, "unit", where), _text(entry, "about", where), tuple(positions),
               entry.get("stretch") is True, _text(entry, "statistic", where, optional=True))


def _corner(entry, where):
    name = _text(entry, "name", f"{where}: a corner")
    _text(entry, "process", f"{where}: corner {name}")
    for key in ("vdd", "temp"):
        if _number(entry, key, f"{where}: corner {name}") is None:
            raise SpecError(f"{where}: corner {name} has no {key}")
    return name


def _read(path, where):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{where}{path}: no such file") from None
    except OSError as error:
        raise SpecError(f"{where}{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise SpecError(f"{where}{path}: not valid TOML ({error})") from None


def _limits(path):
    if not isinstance(path, str) or not path:
        raise SpecError(f"rows.limits: expected a path, got {path!r}")
    data = _read(path, "rows.limits: ")
    where = f"rows.limits: {path}"
    tables = {}
    for key, label in (("spec", "[[spec]] rows"), ("corner", "[[corner]] entries")):
        entries = data.get(key)
        if not entries or not isinstance(entries, list) \
                or not all(isinstance(entry, dict) for entry in entries):
            raise SpecError(f"{where} has no {label}")
        tables[key] = entries
    rows = tuple(_row(entry, where) for entry in tables["spec"])
    corners = tuple(_corner(entry, where) for entry in tables["corner"])
    for kind, names in (("row", [row.name for row in rows]), ("corner", corners)):
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise SpecError(f"{where}: {kind} {', '.join(twice)} appears twice")
    return rows, corners


def parse(data, path="<spec>"):
    for key in data:
        if key not in KEYS:
            raise SpecError(f"{key}: unknown key (expected {', '.join(KEYS)})")
    converter, rows = _table(data, "converter"), _table(data, "rows")

    resolution = converter["resolution"]
    if type(resolution) is not int:
        raise SpecError(f"converter.resolution: expected a whole number of bits, "
                        f"got {resolution!r}")
    if resolution != RESOLUTION:
        raise SpecError(f"converter.resolution: only the {RESOLUTION}-bit converter is built (two "
                        f"4-times folders, 32 ladder segments, 16 outputs), got {resolution}")

    # supply and range
    supply = quantity(converter["supply"], "V", "converter.supply")
    if _above(SUPPLY_LOW, supply) or _above(supply, SUPPLY_HIGH):
        raise SpecError(f"converter.supply: {supply:g} V is outside {SUPPLY_LOW:g} V to "
                        f"{SUPPLY_HIGH:g} V, the range of the kit's 1.8 V devices")
    span = quantity(converter["input_range"], "V", "converter.input_range")
    if span <= 0:
        raise SpecError(f"converter.input_range: must be positive, got {span:g} V")
    if _above(span, supply - HEADROOM):
        raise SpecError(f"converter.input_range: {span:g} V does not fit in the {supply:g} V "
                        f"supply, which must leave {HEADROOM:g} V of headroom "
                        f"({supply - HEADROOM:.4g} V at most)")

    # current and load
    budget = quantity(converter["current_budget"], "A", "converter.current_budget")
    least = TAILS * MIN_TAIL + BIAS_BRANCH
    if _above(least, budget):
        raise SpecError(f"converter.current_budget: {budget * 1e6:g} uA is below the "
                        f"{least * 1e6:g} uA that {TAILS} tails at {MIN_TAIL * 1e6:g} uA "
                        f"and the bias branch draw")
    load_value = quantity(converter["comparator_load"], "F", "converter.comparator_load")
    if load_value <= 0 or _above(load_value, MAX_LOAD):
        raise SpecError(f"converter.comparator_load: must be positive and at most "
                        f"{MAX_LOAD * 1e12:g} pF, got {load_value * 1e12:g} pF")

    limits_rows, corners = _limits(rows["limits"])
    return Spec(path=str(path), resolution=resolution, input_range=span, supply=supply,
                current_budget=budget, comparator_load=load_value, limits_path=rows["limits"],
                rows=limits_rows, corners=corners)


def load(path=SPEC):
    return parse(_read(path, ""), path)
