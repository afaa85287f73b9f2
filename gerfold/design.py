"""Reading and checking a gerfold design file."""

import math
import os
import tomllib
from dataclasses import dataclass

KITS = ("sky130A",)

NMOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PMOS = ("sky130_fd_pr__pfet_01v8",)
RESISTORS = {
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    model: str
    w: float  # um, total over the fingers
    l: float
    nf: int

    @property
    def finger_w(self):
        return self.w / self.nf

    @property
    def polarity(self):
        return "p" if self.model in PMOS else "n"


@dataclass(frozen=True)
class Design:
    path: str
    kit: str
    cell: str
    vdd: float
    reflo: float
    width: float
    segments: int
    extension: int
    taps_a: tuple
    taps_b: tuple
    dummy_offset: int
    unit_model: str
    unit_w: float
    unit_l: float
    load_units: int
    interpolator_units: int
    pair: Mos
    tail: Mos
    bleed: Mos
    ibias: float
    nsink: Mos       # one tail finger, into each PMOS diode of the bias cell
    pref: Mos        # one bleed finger: the diodes and the string's source
    bias_units: int  # unit resistors of the bias string, from the amplifier's input to REFBOT
    amp_in: Mos
    amp_load: Mos
    amp_tail: Mos
    amp_ref: Mos     # the IBIAS diode

    @property
    def tap_step(self):
        return self.width / self.segments

    def tap_voltage(self, tap, slice_pos=0):
        return self.reflo + (tap + slice_pos + 0.5) * self.tap_step

    @property
    def refbot(self):
        return self.reflo - self.extension * self.tap_step

    @property
    def bias_drop(self):
        """The ladder difference that the bias cell holds across its string, REFLO less REFBOT."""
        return self.extension * self.tap_step

    def string_current(self, unit):
        """Current (A) of the bias string, and so of every tail and bleed finger, for a unit of
        unit Ohm."""
        return self.bias_drop / (self.bias_units * unit)

    @property
    def used_taps(self):
        taps = list(self.taps_a) + list(self.taps_b)
        taps += [self.taps_a[0] + self.dummy_offset, self.taps_b[0] + self.dummy_offset]
        return sorted(taps)


def _get(table, key, where):
    if key not in table:
        raise DesignError(f"{where}.{key}: missing")
    return table[key]


def _number(table, key, where, low=None, high=None, integer=False):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key}: expected a number, got {value!r}")
    if integer and not isinstance(value, int):
        raise DesignError(f"{where}.{key}: expected a whole number, got {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{where}.{key}: not finite")
    if low is not None and value < low:
        raise DesignError(f"{where}.{key}: {value} is below {low}")
    if high is not None and value > high:
        raise DesignError(f"{where}.{key}: {value} is above {high}")
    return value


def _mos(table, where, models):
    model = _get(table, "model", where)
    if model not in models:
        raise DesignError(f"{where}.model: {model!r} is not one of {', '.join(models)}")
    w = _number(table, "w", where, low=0.42)
    l = _number(table, "l", where, low=0.15, high=100)
    nf = _number(table, "nf", where, low=1, high=100, integer=True)
    if w / nf < 0.42:
        raise DesignError(f"{where}: finger width {w / nf:.3f} um is below 0.42 um")
    return Mos(model, float(w), float(l), int(nf))


def _taps(table, key, where, segments):
    taps = _get(table, key, where)
    if not isinstance(taps, list) or len(taps) != 4 or not all(isinstance(t, int) for t in taps):
        raise DesignError(f"{where}.{key}: expected four whole tap numbers")
    if sorted(taps) != taps or taps[0] < 0 or taps[-1] >= segments:
        raise DesignError(f"{where}.{key}: taps must rise and lie on the ladder")
    return tuple(taps)


def _table(data, key, where=""):
    value = _get(data, key, where or "design")
    if not isinstance(value, dict):
        raise DesignError(f"{where or 'design'}.{key}: expected a table")
    return value


def parse(data, path="<design>"):
    kit = _get(data, "kit", "design")
    if kit not in KITS:
        raise DesignError(f"design.kit: {kit!r} is not a kit on this machine ({', '.join(KITS)})")
    if kit == "sky130A" and "PDK_ROOT" in os.environ:
        if not os.path.isdir(os.path.join(os.environ["PDK_ROOT"], kit)):
            raise DesignError(f"design.kit: {kit} is not under $PDK_ROOT")
    cell = _get(data, "cell", "design")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"design.cell: {cell!r} is not a cell name")

    supply = _table(data, "supply")
    vdd = _number(supply, "vdd", "supply", low=1.0, high=1.95)

    rng = _table(data, "range")
    reflo = _number(rng, "reflo", "range", low=0.0)
    width = _number(rng, "width", "range", low=0.05)
    segments = _number(rng, "segments", "range", low=4, integer=True)
    extension = _number(rng, "extension", "range", low=0, integer=True)
    if reflo + width > vdd:
        raise DesignError(f"range: REFHI {reflo + width:.3f} V is above the supply {vdd} V")
    if reflo - extension * width / segments < 0:
        raise DesignError("range.extension: REFBOT would lie below ground")

    folders = _table(data, "folders")
    taps_a = _taps(folders, "a", "folders", segments)
    taps_b = _taps(folders, "b", "folders", segments)
    dummy_offset = _number(folders, "dummy_offset", "folders", integer=True)
    if -dummy_offset > extension or dummy_offset >= 0:
        raise DesignError("folders.dummy_offset: the dummy tap is off the ladder extension")

    unit = _table(data, "unit_resistor")
    unit_model = _get(unit, "model", "unit_resistor")
    if unit_model not in RESISTORS:
        raise DesignError(f"unit_resistor.model: {unit_model!r} is not a res_high_po device")
    unit_w = _number(unit, "w", "unit_resistor")
    if abs(unit_w - RESISTORS[unit_model]) > 1e-9:
        raise DesignError(f"unit_resistor.w: {unit_model} is {RESISTORS[unit_model]} um wide")
    unit_l = _number(unit, "l", "unit_resistor", low=0.5, high=100)

    load_units = _number(_table(data, "load"), "units", "load", low=1, integer=True)
    int_units = _number(_table(data, "interpolator"), "units", "interpolator", low=1, integer=True)

    bias = _table(data, "bias")
    return Design(
        path=path, kit=kit, cell=cell, vdd=float(vdd),
        reflo=float(reflo), width=float(width), segments=segments, extension=extension,
        taps_a=taps_a, taps_b=taps_b, dummy_offset=dummy_offset,
        unit_model=unit_model, unit_w=float(unit_w), unit_l=float(unit_l),
        load_units=load_units, interpolator_units=int_units,
        pair=_mos(_table(data, "pair"), "pair", NMOS),
        tail=_mos(_table(data, "tail"), "tail", NMOS),
        bleed=_mos(_table(data, "bleed"), "bleed", PMOS),
        ibias=float(_number(bias, "ibias", "bias", low=1e-7, high=1e-4)),
        nsink=_mos(_table(bias, "nsink", "bias"), "bias.nsink", NMOS),
        pref=_mos(_table(bias, "pref", "bias"), "bias.pref", PMOS),
        bias_units=_number(bias, "units", "bias", low=1, high=400, integer=True),
        amp_in=_mos(_table(bias, "amp_in", "bias"), "bias.amp_in", NMOS),
        amp_load=_mos(_table(bias, "amp_load", "bias"), "bias.amp_load", PMOS),
        amp_tail=_mos(_table(bias, "amp_tail", "bias"), "bias.amp_tail", NMOS),
        amp_ref=_mos(_table(bias, "amp_ref", "bias"), "bias.amp_ref", NMOS),
    )


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    return parse(data, path)
