"""Sizing of the fold slice: a search over the budget, checked by the full slice model."""

import dataclasses
import functools
import math
import multiprocessing
import os
import time

import numpy as np
from scipy.optimize import differential_evolution

from gerfold import area, benches, budget, circuit, design, mismatch, spec as specs, tables
from layout import limits as drawable

UNIT_MODEL = "sky130_fd_pr__res_high_po_0p69"
IBIAS = 2e-6               # A into the IBIAS pin, which biases the bias cell's amplifier
FINGER_CURRENT = 2e-6      # A at tt in every tail and bleed finger, from the bias string
# The bias string's length is set from the typical unit (head and sheet of res_high_po at tt, as
# make tables finds them); the corners then follow from the tables.
UNIT_HEAD_TT = 409.0       # Ohm
UNIT_SHEET_TT = 345.0      # Ohm per square
# bias cell amplifier, one finger each: 0.5 uA a side, so that the input pair and the loads sit
# near weak inversion and leave the pair's drains above its source at slice_pos 6
AMP_IN = ("sky130_fd_pr__nfet_01v8_lvt", 10.0, 1.0)
AMP_LOAD = ("sky130_fd_pr__pfet_01v8", 10.0, 0.6)
AMP_TAIL = ("sky130_fd_pr__nfet_01v8", 2.0, 2.0)
AMP_REF = ("sky130_fd_pr__nfet_01v8", 4.0, 2.0)
RESERVE = 600.0            # um2 kept for the dummy-tail replica and cascodes, now that the bias cell is drawn
SIGMA_SCATTER = 1.30       # a 40-sample sigma's 99.6th percentile over the true one (finding 11)
LADDER_ALLOWANCE = 0.4e-3  # V, the INL sum's ladder term for what the model leaves out
HEADROOM_TARGET = 0.05     # V above VDSAT for the bottom tails, the top pair and the bleed
SUPPLY_MARGIN = 0.03       # of the current budget, kept free at the worst corner
ERROR_MARGIN = 0.15        # mV inside the error rows that are hard constraints
# the rows the slice has met, which every later sizing must hold
HARD = ("error_a2", "error_i2", "error_b2", "error_a3", "error_i3", "error_b3", "supply_current",
        "area")

# search
SEED = 20261223            # the same sizing on every run, so that CI can diff the design file
GENERATIONS = 8            # 432 candidates with POPULATION, to keep the run within its minute
POPULATION = 4             # candidates per variable in each generation
POLISH = 80                # quick evaluations stepped from the best sizing, within the minute
RERANK = 20                # leaders scored again after the second calibration
TRIES = 3                  # leaders run through the full model at most, about 12 s each
CAP = 1.1                  # a family stops pulling once it meets its target by 10 %
FLOOR = 0.01               # a ratio below 1 % counts as 1 %, so one family cannot swamp the rest
ROW_WEIGHT = 4             # a family short of its row's limit counts five times as much
WEIGHTS = {
    "slope": 1.0,
    "sigma": 2.0,          # sigma enters the INL sum three times over
    "bandwidth": 0.5,      # the taps hold it below its row; at full weight it cost sigma and slope
    "tail": 0.5,
    "top": 0.5,
    "bleed": 0.5,
    "ends": 1.0,           # the end folds' errors enter the INL sum whole
}
# a missed hard row costs more than the worst soft score, so it never wins
PENALTY = 1 + sum(WEIGHTS.values()) * (ROW_WEIGHT * math.log(1 / FLOOR) + math.log(CAP / FLOOR))


class SizerError(Exception):
    pass


# SIZING VARIABLES
@dataclasses.dataclass(frozen=True)
class Sizing:
    tail_fingers: int       # tail current = fingers x FINGER_CURRENT
    tail_finger_w: float
    tail_l: float
    pair_w: float
    pair_l: float
    bleed_fingers: int
    bleed_finger_w: float
    bleed_l: float
    unit_l: float
    load_units: int
    interpolator_units: int
    reflo: float
    pair_nf: int            # even, from pair_fingers


def pair_fingers(width):
    """Even finger count near 5 um a finger; layout/limits.py judges the finger it gives."""
    return max(2, 2 * round(width / 5.0 / 2))


# name, low, high, whole number
BOUNDS = (
    ("tail_fingers", round(specs.MIN_TAIL / FINGER_CURRENT), 11, True),
    ("tail_finger_w", 1.0, 6.0, False),
    ("tail_l", 1.0, 8.0, False),
    ("pair_w", 12.0, 80.0, False),
    ("pair_l", drawable.STRAP_L_MIN, 3.0, False),
    ("bleed_fingers", 2, 10, True),      # pairs of fingers
    ("bleed_finger_w", 2.2, 12.0, False),   # MPREF takes it too, and layout/limits.py judges both
    ("bleed_l", 1.0, 8.0, False),
    ("unit_l", 2.0, 10.0, False),
    ("load_units", 6, 24, True),
    ("interpolator_units", 6, 48, True),
    ("reflo", 0.45, 0.70, False),
)

HAND = Sizing(7, 4.0, 4.0, 50.0, 2.0, 10, 8.0, 4.0, 4.2, 12, 24, 0.62, 10)


def _grid(value, step):
    return round(round(value / step) * step, 6)


def sizing_from(vector):
    values = {}
    for (name, _, _, whole), value in zip(BOUNDS, vector):
        values[name] = int(round(value)) if whole else float(value)
    values["bleed_fingers"] *= 2
    # drawn sizes on the grid the generators take
    for name in ("tail_finger_w", "tail_l", "bleed_finger_w", "bleed_l", "pair_l", "unit_l"):
        values[name] = _grid(values[name], 0.01)
    values["reflo"] = _grid(values["reflo"], 0.005)
    # the pair finger is drawn on a 10 nm grid, so the total width is a whole number of them
    values["pair_nf"] = pair_fingers(values["pair_w"])
    values["pair_w"] = round(_grid(values["pair_w"] / values["pair_nf"], 0.01) * values["pair_nf"], 4)
    return Sizing(**values)


def vector_of(sizing):
    values = dataclasses.asdict(sizing)
    values["bleed_fingers"] //= 2
    del values["pair_nf"]
    return [values[name] for name, *_ in BOUNDS]


def bias_units(drop, unit_l, unit_w):
    """Units of the bias string that carry FINGER_CURRENT at tt with drop across them."""
    unit = UNIT_HEAD_TT + UNIT_SHEET_TT * unit_l / unit_w
    return max(1, round(drop / (FINGER_CURRENT * unit)))


def make_design(sizing, chosen_spec, path="<sized>"):
    segments = 2 ** (chosen_spec.resolution - 1)
    extension = segments // 4
    tail_finger = min(sizing.tail_finger_w, sizing.pair_w / sizing.pair_nf)
    unit_w = design.RESISTORS[UNIT_MODEL]
    return design.Design(
        path=path, kit="sky130A", cell="fold_slice", vdd=chosen_spec.supply,
        reflo=sizing.reflo, width=chosen_spec.input_range, segments=segments,
        extension=extension, taps_a=(0, 8, 16, 24), taps_b=(1, 9, 17, 25), dummy_offset=-8,
        unit_model=UNIT_MODEL, unit_w=unit_w, unit_l=sizing.unit_l,
        load_units=sizing.load_units, interpolator_units=sizing.interpolator_units,
        pair=design.Mos("sky130_fd_pr__nfet_01v8_lvt", sizing.pair_w, sizing.pair_l, sizing.pair_nf),
        tail=design.Mos("sky130_fd_pr__nfet_01v8", round(tail_finger * sizing.tail_fingers, 4),
                        sizing.tail_l, sizing.tail_fingers),
        bleed=design.Mos("sky130_fd_pr__pfet_01v8",
                         round(sizing.bleed_finger_w * sizing.bleed_fingers, 4), sizing.bleed_l,
                         sizing.bleed_fingers),
        ibias=IBIAS,
        nsink=design.Mos("sky130_fd_pr__nfet_01v8", tail_finger, sizing.tail_l, 1),
        pref=design.Mos("sky130_fd_pr__pfet_01v8", sizing.bleed_finger_w, sizing.bleed_l, 1),
        bias_units=bias_units(extension * chosen_spec.input_range / segments, sizing.unit_l, unit_w),
        amp_in=design.Mos(*AMP_IN, 1),
        amp_load=design.Mos(*AMP_LOAD, 1),
        amp_tail=design.Mos(*AMP_TAIL, 1),
        amp_ref=design.Mos(*AMP_REF, 1),
    )


# QUICK MODEL
class Quick:
    """Closed-form budget of one sizing at one corner, from the tables.

    The slope, sigma groups and bandwidth are scaled by factors that the full slice model
    (gerfold/budget.py) sets at a calibration sizing; the headroom and supply are direct.
    """

    def __init__(self, held, corner, chosen_spec):
        self.corner = corner
        self.spec = chosen_spec
        self.pair = held.mos("sky130_fd_pr__nfet_01v8_lvt", corner.name)
        self.tail = held.mos("sky130_fd_pr__nfet_01v8", corner.name)
        self.bleed = held.mos("sky130_fd_pr__pfet_01v8", corner.name)
        self.unit = held.resistor(UNIT_MODEL, corner.name)

    def evaluate(self, chosen, wiring):
        vdd = self.spec.supply
        unit = self.unit.unit(chosen.unit_l)
        r_load = chosen.load_units * unit
        r_int = chosen.interpolator_units * unit
        tail_finger = chosen.tail.finger_w

        # bias: the string's current in every tail and bleed finger
        finger = chosen.string_current(unit)
        v_nb = self.tail.vgs_for(finger / tail_finger, 0.5, 0.0, chosen.tail.l, 0.5)
        v_nb = self.tail.vgs_for(finger / tail_finger, v_nb, 0.0, chosen.tail.l, v_nb)
        bleed_finger = chosen.bleed.finger_w
        v_sg = self.bleed.vgs_for(finger / bleed_finger, vdd - chosen.reflo, 0.0, chosen.bleed.l, 0.5)
        v_sg = self.bleed.vgs_for(finger / bleed_finger, vdd - chosen.reflo, 0.0, chosen.bleed.l, v_sg)
        # IBIAS, the amplifier's tail at its width ratio, the loop's diode, the string, the sink
        cell = IBIAS * (1 + chosen.amp_tail.w / chosen.amp_ref.w) + 3 * finger

        def tail(vds):
            return self.tail.at("id_w", v_nb, min(max(vds, 0.0), 1.5), 0.0,
                                chosen.tail.l) * chosen.tail.w

        def bleed(vsd):
            return self.bleed.at("id_w", v_sg, min(max(vsd, 0.0), 1.5), 0.0,
                                 chosen.bleed.l) * chosen.bleed.w

        found = {}
        step = chosen.tap_step
        for position in (0, 6):
            for fold in (1, 2, 3, 4):
                vin = chosen.reflo + (chosen.taps_a[fold - 1] + position + 0.5) * step
                vs, vout, vgs = vin - 0.5, vdd - 0.4, 0.5
                for _ in range(4):
                    current = tail(vs)
                    vout = vdd - max(2.5 * current - bleed(vdd - vout), 0.0) * r_load
                    vds = max(vout - vs, 0.01)
                    vgs = self.pair.vgs_for(current / 2 / chosen.pair.w, vds, max(vs, 0.0),
                                            chosen.pair.l, vgs)
                    vs = vin - vgs
                bias = (vgs, max(vout - vs, 0.01), min(max(vs, 0.0), 1.0), chosen.pair.l)
                g = self.pair.at("gm_id", *bias)
                entry = {"g": g, "current": current, "vs": vs, "vout": vout,
                         "slope": budget.relation("slope", g, current, r_load, r_int),
                         "pair_vdsat": self.pair.at("vdsat", *bias),
                         "tail_vdsat": self.tail.at("vdsat", v_nb, max(vs, 0.01), 0.0,
                                                    chosen.tail.l),
                         "bleed_current": bleed(vdd - vout)}
                entry["error"] = self._error(chosen, fold, vin, vs, vout, current, g, tail, position,
                                             vgs)
                if fold == 2:
                    entry["sigma"] = self._sigma(chosen, entry, v_nb, v_sg, unit, r_load, r_int, fold)
                    entry.update(self._poles(chosen, entry, bias, v_sg, vdd - vout, unit, r_load,
                                             r_int, wiring))
                found[(position, fold)] = entry

        # supply at the top of the sweep, where the tails see the most VDS
        vin = chosen.reflo + (chosen.taps_a[-1] + 6.5) * step + 0.1
        top = found[(6, 4)]
        vs_top = top["vs"] + (vin - (chosen.reflo + (chosen.taps_a[-1] + 6.5) * step))
        ladder = chosen.width / (2 * chosen.segments * unit)
        found["supply"] = 10 * tail(vs_top) + cell + ladder
        found["bleed_vsd"] = vdd - max(vout for vout in (
            vdd - max(2.0 * found[(p, 2)]["current"] - found[(p, 2)]["bleed_current"], 0.0) * r_load
            for p in (0, 6)))
        found["bleed_vdsat"] = self.bleed.at("vdsat", v_sg, max(found["bleed_vsd"], 0.01), 0.0,
                                             chosen.bleed.l)
        return found

    def _error(self, chosen, fold, vin, vs, vout, current, g, tail, position, start):
        """Crossing error (V) of folder A from the steered and dummy pairs, before calibration.

        Each steered tail sits at its own source voltage, so DIBL gives it a current other
        than the active tail's, and that difference lands on the node its pair is steered to.
        """
        step = chosen.tap_step
        references = [chosen.taps_a[0] + chosen.dummy_offset] + list(chosen.taps_a)
        into = {"p": 0.0, "n": 0.0}
        for k, tap in enumerate(references):
            if k == fold:
                continue
            vref = chosen.reflo + (tap + position + 0.5) * step
            gate = max(vin, vref)
            vgs = start + 0.03  # the whole tail needs a little more than half of it
            for _ in range(2):
                source = gate - vgs
                steered = tail(source)
                vgs = self.pair.vgs_for(steered / chosen.pair.w, max(vout - source, 0.01),
                                        min(max(source, 0.0), 1.2), chosen.pair.l, vgs)
            node_in, node_ref = ("n", "p") if k % 2 else ("p", "n")
            on, off = (node_in, node_ref) if vin > vref else (node_ref, node_in)
            # the off device keeps a residual, which an end pair's missing neighbour leaves
            # uncancelled
            residual = self.pair.at("id_w", max(vgs - abs(vin - vref), 0.0), max(vout - source, 0.01),
                                    min(max(source, 0.0), 1.2), chosen.pair.l) * chosen.pair.w
            into[on] += steered - current - residual
            into[off] += residual
        sense = -1.0 if fold % 2 == 0 else 1.0
        return sense * (into["p"] - into["n"]) / (g * current / 2)

    def _sigma(self, chosen, entry, v_nb, v_sg, unit, r_load, r_int, fold):
        """Crossing sigma by group (V), before calibration, from the offset section's terms."""
        g, current = entry["g"], entry["current"]
        k = r_int / (r_load + r_int)
        ratio = entry["bleed_current"] / current
        pair = mismatch.vt_sigma(chosen.pair.model, chosen.pair.w, chosen.pair.l)
        tail_gm = self.tail.at("gm_id", v_nb, max(entry["vs"], 0.01), 0.0, chosen.tail.l)
        tail = mismatch.vt_sigma(chosen.tail.model, chosen.tail.w, chosen.tail.l)
        bleed_gm = self.bleed.at("gm_id", v_sg, 0.5, 0.0, chosen.bleed.l)
        bleed = mismatch.vt_sigma(chosen.bleed.model, chosen.bleed.w, chosen.bleed.l)
        unit_sigma = mismatch.unit_sigma(UNIT_MODEL, chosen.unit_l, self.unit.head,
                                         self.unit.body(chosen.unit_l))
        total = 2 * chosen.segments
        below = 2 * chosen.taps_a[fold - 1] + 1
        return {
            "pair": math.sqrt(2) * pair,
            "tails": 2 * 2 * tail_gm * tail / g,
            "bleed": math.sqrt(2) * 2 * ratio * bleed_gm * bleed / g,
            "loads": math.sqrt(2) * 2 * (2.5 - ratio) * unit_sigma / math.sqrt(chosen.load_units)
            / (g * k),
            "ladder": chosen.width * unit_sigma * math.sqrt(below * (total - below) / total) / total,
        }

    def _poles(self, chosen, entry, bias, v_sg, vsd, unit, r_load, r_int, wiring):
        """Direct-node, interpolated-node and tap poles (Hz), before calibration."""
        pin = self.spec.comparator_load
        cap = self.unit.cap(chosen.unit_l)
        drains = 5 * (self.pair.at("cgd_w", *bias) + self.pair.at("cj_gate_w", *bias)) * chosen.pair.w
        bleed = (self.bleed.at("cgd_w", v_sg, max(vsd, 0.01), 0.0, chosen.bleed.l)
                 + self.bleed.at("cj_gate_w", v_sg, max(vsd, 0.01), 0.0, chosen.bleed.l)) * chosen.bleed.w
        direct = pin + wiring["direct"] + drains + bleed + cap * (chosen.load_units
                                                                  + chosen.interpolator_units) / 2
        r_direct = 1 / (1 / r_load + 2 / r_int)
        r_i = (r_int + 1 / (1 / r_load + 1 / r_int)) / 2
        interpolated = pin + wiring["interpolated"] + cap * chosen.interpolator_units
        # A tap of fold k carries the gates of about k reference devices, its own and those
        # of the off pairs below the input that the ladder brings to it (doc/budget.rst).
        total = 2 * chosen.segments
        gate = self.pair.at("cgg_w", *bias) * chosen.pair.w
        found = {"f_direct": 1 / (2 * math.pi * r_direct * direct),
                 "f_interpolated": 1 / (2 * math.pi * r_i * interpolated)}
        for fold in (2, 3):
            below = 2 * chosen.taps_a[fold - 1] + 1
            r_tap = unit * below * (total - below) / total
            found[f"f_tap{fold}"] = 1 / (2 * math.pi * r_tap * (fold * gate + wiring["tap"]))
        return found


# PARASITICS
# Wiring of the first slice's extraction (tests/cases/first_slice.toml): about 100 fF on each
# direct output, 6 fF on an interpolated one, 40 fF on each used tap and 24 fF between P and N
# of a folder. The drain diffusion follows the fingers.
# Wiring and P-N coupling come from the first slice's extraction. The drains are the sizing's
# own fingers, each interior strip shared by two fingers.
EXTRACTED = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                         "tests", "cases", "first_slice_extracted.spice")
STRIP = 0.29               # um, drain diffusion between two gates


@functools.lru_cache(maxsize=None)
def _extracted(path):
    return budget.parasitics(path)


def wiring(path=EXTRACTED):
    """The quick model's wiring (F): the mean of the direct outputs, of the interpolated ones
    and of the taps."""
    found = _extracted(path)["wiring"]
    groups = {"direct": ("ap", "an", "bp", "bn"), "interpolated": ("ip", "in"),
              "tap": tuple(node for node in found if node[0] == "t")}
    lumped = {}
    for name, nodes in groups.items():
        if not nodes or any(node not in found for node in nodes):
            raise SizerError(f"{path}: no {name} wiring")
        lumped[name] = sum(found[node] for node in nodes) / len(nodes)
    return lumped


def parasitics(chosen, path=EXTRACTED):
    """Wiring, P-N coupling and drain diffusion of a sizing, for the full slice model."""
    found = _extracted(path)
    nodes = ["ap", "an", "bp", "bn", "ip", "in"]
    nodes += [circuit.tap_net(tap).lower() for tap in chosen.used_taps]
    missing = [node for node in nodes if node not in found["wiring"]]
    if missing or set(found["coupling"]) != {"a", "b"}:
        raise SizerError(f"{path}: no wiring for {', '.join(missing) or 'the P-N coupling'}")
    wiring = {node: found["wiring"][node] for node in nodes}
    diffusion = {}
    for node in ("ap", "an", "bp", "bn"):
        fingers = []
        for mos, count in ((chosen.pair, 5 * chosen.pair.nf), (chosen.bleed, chosen.bleed.nf)):
            finger = mos.finger_w
            fingers += [(mos.model, finger, STRIP / 2 * finger, finger + STRIP)] * count
        diffusion[node] = fingers
    return {"wiring": wiring, "coupling": dict(found["coupling"]), "diffusion": diffusion}


# FULL MODEL
def _full_one(job):
    chosen, folder, corner, position, crossings, supply = job
    held = tables.load(folder)
    model = budget.Slice(chosen, held, corner, position)
    extra = parasitics(chosen)
    found = {}
    for crossing in crossings:
        terms = model.terms(crossing[0], int(crossing[1:]), extra)
        found[crossing] = {key: value for key, value in terms.items() if key != "shifts"}
    if supply:
        found["supply_ua"] = model.supply_peak(points=9) * 1e6
    return corner.name, position, found


def full(chosen, folder, corner_list, positions=(0, 6), crossings=budget.CROSSINGS, supply=True,
         jobs=2):
    """Full slice model at every corner and position: {corner: {position: {crossing: terms}}}."""
    work = [(chosen, folder, corner, position, tuple(crossings), supply)
            for corner in corner_list for position in positions]
    if jobs > 1 and len(work) > 1:
        with multiprocessing.get_context("fork").Pool(min(jobs, len(work))) as pool:
            results = pool.map(_full_one, work, chunksize=1)
    else:
        results = [_full_one(job) for job in work]
    found = {}
    for name, position, values in results:
        found.setdefault(name, {})[position] = values
    return found


# CALIBRATION
GROUP_TERMS = ("pair", "tails", "bleed", "loads", "ladder")


def calibrate(chosen, held, folder, corner_list, chosen_spec, jobs=2):
    """Factors that take the quick model to the full one, by corner, at a sizing.

    They are set at slice_pos 0 and used at both positions, where they differed by 4 % at
    most at the first slice's sizes; the time saved keeps the sizer within its minute.
    """
    measured = full(chosen, folder, corner_list, positions=(0,), crossings=("a1", "a2", "i2", "a3"),
                    supply=False, jobs=jobs)
    factors = {}
    for corner in corner_list:
        quick = Quick(held, corner, chosen_spec).evaluate(chosen, wiring())
        for position in (0,):
            entry = quick[(position, 2)]
            direct, interpolated = measured[corner.name][position]["a2"], \
                measured[corner.name][position]["i2"]
            groups = {name: direct[name] / (entry["sigma"][name] * 1000) for name in GROUP_TERMS}
            rest = direct["sigma"] ** 2 - sum(direct[name] ** 2 for name in GROUP_TERMS)
            factors[(corner.name, position)] = {
                "slope": abs(direct["slope"]) / entry["slope"],
                "error": {fold: measured[corner.name][position][f"a{fold}"]["zc_mv"]
                          - quick[(position, fold)]["error"] * 1000 for fold in (1, 2, 3)},
                "groups": groups,
                "rest": math.sqrt(max(rest, 0.0)),
                "bw_direct": direct["bw_mhz"] * 1e6 / _direct_bandwidth(entry),
                # fold 3 carries more reference gates below its taps, so it is slower
                "bw_fold3": measured[corner.name][position]["a3"]["bw_mhz"] * 1e6
                / _direct_bandwidth(entry, 3),
                "bw_interpolated": interpolated["bw_mhz"] * 1e6 / _interpolated_bandwidth(entry),
            }
            factors[(corner.name, 6)] = factors[(corner.name, 0)]
    return factors


def _direct_bandwidth(entry, fold=2):
    return 1 / math.sqrt(1 / entry["f_direct"] ** 2 + 1 / entry[f"f_tap{fold}"] ** 2)


def _interpolated_bandwidth(entry):
    node = 1 / (1 / entry["f_direct"] + 1 / entry["f_interpolated"])
    return 1 / math.sqrt(1 / node ** 2 + 1 / entry["f_tap2"] ** 2)


# FIGURES OF A SIZING
@dataclasses.dataclass
class Figures:
    slope: float           # V/V, least over corners, positions and folds
    sigma: float           # mV, largest
    bandwidth: float       # MHz, least
    bandwidth_ss_hot: float
    tail_headroom: float   # V above VDSAT, least, bottom tail at slice_pos 0
    top_headroom: float    # V above VDSAT, least, top pair at slice_pos 6
    bleed_headroom: float
    error_hard: float      # mV, largest magnitude at folds 2 and 3, rows the slice has met
    error_ends: float      # mV, largest magnitude at folds 1 and 4
    supply: float          # uA, largest
    area: float            # um2
    layout: tuple          # problems the layout generator would have

    def ratios(self, chosen_spec, limits, target=True):
        """Figure over its target (or its row's limit) for each family; 1 or more meets it."""
        return {
            "slope": self.slope / limits["slope"],
            "sigma": limits["sigma"] / (SIGMA_SCATTER if target else 1.0) / self.sigma,
            "bandwidth": self.bandwidth / limits["bandwidth"],
            "tail": self.tail_headroom / HEADROOM_TARGET,
            "top": self.top_headroom / HEADROOM_TARGET,
            "bleed": self.bleed_headroom / HEADROOM_TARGET,
            "ends": limits["error"] / max(self.error_ends, 1e-3),
        }


def quick_figures(chosen, models, factors, chosen_spec):
    slope, sigma, bandwidth, hot = math.inf, 0.0, math.inf, math.inf
    tail_room, top_room, bleed_room, supply = math.inf, math.inf, math.inf, 0.0
    error_hard = error_ends = 0.0
    for name, model in models.items():
        found = model.evaluate(chosen, wiring())
        for position in (0, 6):
            factor = factors[(name, position)]
            for fold in (1, 2, 4):
                slope = min(slope, factor["slope"] * found[(position, fold)]["slope"])
            entry = found[(position, 2)]
            for fold in (2, 3):
                error_hard = max(error_hard,
                                 abs(found[(position, fold)]["error"] * 1000 + factor["error"][fold]))
            error_ends = max(error_ends,
                             abs(found[(position, 1)]["error"] * 1000 + factor["error"][1]),
                             abs(found[(position, 4)]["error"] * 1000))
            squares = sum((factor["groups"][group] * entry["sigma"][group] * 1000) ** 2
                          for group in GROUP_TERMS)
            sigma = max(sigma, math.sqrt(squares + factor["rest"] ** 2))
            direct = factor["bw_direct"] * _direct_bandwidth(entry) / 1e6
            interpolated = factor["bw_interpolated"] * _interpolated_bandwidth(entry) / 1e6
            fold3 = factor["bw_fold3"] * _direct_bandwidth(entry, 3) / 1e6
            least = min(direct, interpolated, fold3 * min(interpolated / direct, 1.0))
            bandwidth = min(bandwidth, least)
            if name == "ss_hot":
                hot = min(hot, least)
        bottom = found[(0, 1)]
        tail_room = min(tail_room, bottom["vs"] - bottom["tail_vdsat"])
        top = found[(6, 4)]
        top_room = min(top_room, top["vout"] - top["vs"] - top["pair_vdsat"])
        bleed_room = min(bleed_room, found["bleed_vsd"] - found["bleed_vdsat"])
        supply = max(supply, found["supply"] * 1e6)
    try:
        size = area.area(chosen).area
    except area.AreaError:
        size = math.inf
    return Figures(slope, sigma, bandwidth, hot, tail_room, top_room, bleed_room, error_hard,
                   error_ends, supply, size, tuple(drawable.check(chosen)))


# SEARCH
FAMILIES = ("slope", "sigma", "bandwidth", "tail", "top", "bleed", "ends")


@dataclasses.dataclass
class Candidate:
    sizing: Sizing
    figures: Figures
    hard: tuple            # the hard rows the quick model sees missed
    ratios: dict
    score: float


class Search:
    """The quick model over the sizing variables, with every candidate kept."""

    def __init__(self, chosen_spec, held, corner_list, factors, limits):
        self.spec = chosen_spec
        self.models = {corner.name: Quick(held, corner, chosen_spec) for corner in corner_list}
        self.factors = factors
        self.limits = limits
        self.archive = []
        self._seen = {}

    def candidate(self, sizing):
        if sizing in self._seen:
            return self._seen[sizing]
        chosen = make_design(sizing, self.spec)
        try:
            figures = quick_figures(chosen, self.models, self.factors, self.spec)
        except (tables.TableError, budget.BudgetError, ValueError, ZeroDivisionError):
            figures = None
        if figures is None:
            found = Candidate(sizing, None, ("model",), {}, 1e6)
        else:
            hard = []
            if figures.supply > self.limits["supply"] * (1 - SUPPLY_MARGIN):
                hard.append("supply_current")
            if figures.area > self.limits["area"] - RESERVE:
                hard.append("area")
            # A sizing the layout generator refuses is kept out of the leaders and the reports,
            # but its score is not raised: a penalty here moves the seeded search, and so the
            # committed sizing, to another sizing.
            if figures.layout:
                hard.append("layout")
            if figures.error_hard > self.limits["error"] - ERROR_MARGIN:
                hard.append("error")
            ratios = figures.ratios(self.spec, self.limits)
            rows = figures.ratios(self.spec, self.limits, target=False)
            # a row's own limit first, then the margin to the target
            score = -sum(WEIGHTS[family] * (ROW_WEIGHT * math.log(min(max(rows[family], FLOOR), 1.0))
                                            + math.log(min(max(ratios[family], FLOOR), CAP)))
                         for family in FAMILIES)
            # hard rows
            penalty = 0.0
            if "supply_current" in hard:
                penalty += PENALTY + 100 * (figures.supply / self.limits["supply"] - 1 + SUPPLY_MARGIN)
            if "area" in hard:
                penalty += PENALTY + (figures.area - self.limits["area"] + RESERVE) / 100
            if "error" in hard:
                penalty += PENALTY + 10 * (figures.error_hard - self.limits["error"] + ERROR_MARGIN)
            found = Candidate(sizing, figures, tuple(hard), ratios, score + penalty)
        self._seen[sizing] = found
        self.archive.append(found)
        return found

    def objective(self, vector):
        return self.candidate(sizing_from(vector)).score

    def _keep(self, found):
        if found.sizing not in self._seen:
            self._seen[found.sizing] = found
            self.archive.append(found)
        return self._seen[found.sizing].score

    def run(self, start, generations, population, jobs=1):
        global _SEARCH
        if jobs > 1:
            _SEARCH = self
            with multiprocessing.get_context("fork").Pool(jobs) as pool:
                def spread(_, vectors):
                    sizings = [sizing_from(vector) for vector in vectors]
                    fresh = [sizing for sizing in dict.fromkeys(sizings) if sizing not in self._seen]
                    for found in pool.map(_candidate, fresh, chunksize=8):
                        self._keep(found)
                    return [self._seen[sizing].score for sizing in sizings]
                return self._run(start, generations, population, spread)
        return self._run(start, generations, population, 1)

    def _run(self, start, generations, population, workers):
        bounds = [(low - 0.499, high + 0.499) if whole else (low, high)
                  for _, low, high, whole in BOUNDS]
        rng = np.random.default_rng(SEED)
        first = [vector_of(start)]
        for _ in range(population * len(BOUNDS) - 1):
            first.append([rng.uniform(low, high) for low, high in bounds])
        result = differential_evolution(self.objective, bounds, init=np.array(first), seed=SEED,
                                        maxiter=generations, polish=False, tol=0, updating="deferred",
                                        mutation=(0.5, 0.9), recombination=0.8, workers=workers)
        return self.candidate(sizing_from(result.x))

    def polish(self, start, count=None):
        """Coordinate steps from a sizing: whole numbers by one, the rest by a fraction that
        halves whenever a sweep over every variable finds nothing better."""
        count = POLISH if count is None else count
        best = self.candidate(start)
        fraction, spent = 0.1, 0
        while spent < count and fraction > 0.01:
            improved = False
            for index, (_, low, high, whole) in enumerate(BOUNDS):
                vector = vector_of(best.sizing)
                for sign in (1, -1):
                    trial = list(vector)
                    trial[index] += sign * (1 if whole else fraction * vector[index])
                    if not low <= trial[index] <= high:
                        continue
                    found = self.candidate(sizing_from(trial))
                    spent += 1
                    if found.score < best.score - 1e-9:
                        best, improved = found, True
                        break
            if not improved:
                fraction /= 2
        return best

    def feasible(self):
        return [found for found in self.archive if found.figures is not None and not found.hard]

    def ranked(self):
        return sorted(self.feasible(), key=lambda found: found.score)

    def best_by_family(self):
        """The best ratio that any candidate holding the hard rows reached, by family."""
        best = {}
        for found in self.feasible():
            for family in FAMILIES:
                if family not in best or found.ratios[family] > best[family].ratios[family]:
                    best[family] = found
        return best

    def front(self, count=6):
        """Candidates holding the hard rows that no other beats in slope, bandwidth and sigma."""
        kept = []
        pool = self.feasible()
        for found in pool:
            f = found.figures
            beaten = any(o.figures.slope >= f.slope and o.figures.bandwidth_ss_hot >= f.bandwidth_ss_hot
                         and o.figures.sigma <= f.sigma and o is not found
                         and (o.figures.slope, o.figures.bandwidth_ss_hot, -o.figures.sigma)
                         != (f.slope, f.bandwidth_ss_hot, -f.sigma)
                         for o in pool)
            if not beaten:
                kept.append(found)
        kept.sort(key=lambda found: found.figures.sigma)
        if len(kept) > count:
            picks = np.linspace(0, len(kept) - 1, count).round().astype(int)
            kept = [kept[k] for k in sorted(set(picks))]
        return kept


_SEARCH = None


def _candidate(sizing):
    return _SEARCH.candidate(sizing)


# ROWS
def row_kind(row):
    if row.statistic == "sigma":
        return "sigma", row.figure.split("_")[1]
    figure = row.figure.split(".", 1)[1]
    if figure.startswith("zc_"):
        return "error", figure.split("_")[1]
    if figure.startswith("slope_"):
        return "slope", figure.split("_")[1]
    if figure.startswith("bw_"):
        return "bandwidth", figure.split("_")[1]
    if figure == "idd_ua":
        return "supply", None
    if figure == "area_um2":
        return "area", None
    raise SizerError(f"{row.name}: no prediction for the figure {row.figure}")


def limits_of(chosen_spec):
    """The family limits the search aims at, from the binding rows and the current budget."""
    found = {"supply": chosen_spec.current_budget * 1e6}
    for row in chosen_spec.rows:
        if row.stretch:
            continue
        kind, _ = row_kind(row)
        value = row.low if kind in ("slope", "bandwidth") else row.high
        if value is None:
            continue
        key = "supply" if kind == "supply" else kind
        found[key] = min(found.get(key, value), value) if kind != "slope" and kind != "bandwidth" \
            else max(found.get(key, value), value)
    for key in ("slope", "sigma", "bandwidth", "area", "error"):
        if key not in found:
            raise SizerError(f"the rows of {chosen_spec.limits_path} hold no {key} limit")
    return found


def figure_of(kind, crossing, values, chosen):
    if kind == "error":
        return values[crossing]["zc_mv"]
    if kind == "sigma":
        return values[crossing]["sigma"]
    if kind == "slope":
        return abs(values[crossing]["slope"])
    if kind == "bandwidth":
        return values[crossing]["bw_mhz"]
    if kind == "supply":
        return values["supply_ua"]
    raise SizerError(f"no figure of kind {kind}")


def predict(chosen_spec, chosen, found, limits):
    """Each row's predicted figure at every corner and position, with its margin."""
    rows = []
    size = area.area(chosen).area
    for row in chosen_spec.rows:
        if row.stretch:
            continue
        kind, crossing = row_kind(row)
        entry = {"row": row, "kind": kind, "values": {}}
        high = row.high
        if kind == "supply":
            high = min(row.high, limits["supply"])
        if kind == "area":
            entry["values"]["layout"] = size
        else:
            for corner, positions in found.items():
                for position in row.slice_pos or (0,):
                    entry["values"][(corner, position)] = figure_of(kind, crossing, positions[position],
                                                                    chosen)
        margins = {}
        for key, value in entry["values"].items():
            sides = []
            if row.low is not None:
                sides.append(value - row.low)
            if high is not None:
                sides.append(high - value)
            margins[key] = min(sides)
        entry["margins"] = margins
        if kind == "slope":
            signs = {math.copysign(1, positions[position][crossing]["slope"])
                     for positions in found.values() for position in row.slice_pos or (0,)}
            entry["sense"] = int(signs.pop()) if len(signs) == 1 else 0
        key, margin = budget.worst(margins, largest=False)
        entry["worst"] = (key, entry["values"][key], margin)
        entry["met"] = margin >= 0
        rows.append(entry)
    return rows


def inl_budget(rows, chosen_spec):
    """The INL sum at 3 sigma (V) and the comparator offset it leaves, at the comparator's input."""
    errors = {entry["row"].name: entry for entry in rows if entry["kind"] == "error"}
    sigmas = {entry["row"].name: entry for entry in rows if entry["kind"] == "sigma"}
    slopes = [value for entry in rows if entry["kind"] == "slope" for value in entry["values"].values()]
    folder = []
    for name, entry in errors.items():
        sigma = sigmas.get("sigma_" + name.split("_", 1)[1])
        for key, value in entry["values"].items():
            spread = 3 * sigma["values"][key] if sigma else 0.0
            folder.append((abs(value) + spread) * 1e-3)
    if not folder or not slopes:
        raise SizerError("the INL sum needs error, sigma and slope rows")
    without = budget.inl([LADDER_ALLOWANCE / (chosen_spec.input_range / 2)], folder, [0.0], slopes,
                         chosen_spec.input_range)
    limit = chosen_spec.half_lsb
    comparator = (limit - without) * min(abs(v) for v in slopes)
    total = budget.inl([LADDER_ALLOWANCE / (chosen_spec.input_range / 2)], folder,
                       [max(comparator, 0.0)], slopes, chosen_spec.input_range)
    return {"ladder_mv": LADDER_ALLOWANCE * 1e3, "folder_mv": max(folder) * 1e3,
            "comparator_allowed_mv": comparator * 1e3, "comparator_sigma_mv": comparator / 3 * 1e3,
            "least_slope": min(abs(v) for v in slopes), "sum_mv": without * 1e3,
            "limit_mv": limit * 1e3, "met": without <= limit}


# LOAD DROP
DROP_CROSSINGS = tuple(f"{output}{fold}" for output in "ab" for fold in range(1, 5))
DROP_POSITIONS = (0, 6)


def drops_of(measured):
    """{(corner, position): {crossing: {"drop_mv", "bleed_share"}}} of the direct crossings, from
    the full model's terms ({corner: {position: {crossing: terms}}}).

    The drop is VDD less the mean of the output pair, and the bleed share is one node's bleed
    current over the tail current of the crossing's pair, the b of the drop relation.
    """
    return {(corner, position): {crossing: {key: values[crossing][key]
                                            for key in ("drop_mv", "bleed_share")}
                                 for crossing in DROP_CROSSINGS}
            for corner, per_position in measured.items()
            for position, values in per_position.items()}


# SIZING
@dataclasses.dataclass
class Result:
    spec: object
    sizing: Sizing
    design: object
    rows: list
    inl: dict
    search: Search
    tries: list            # (sizing, hard error rows missed) of every candidate checked in full
    seconds: float
    folder: str
    measured: dict         # the full model's terms of the chosen sizing

    @property
    def misses(self):
        found = [entry["row"].name for entry in self.rows if not entry["met"]]
        if not self.inl["met"]:
            found.append("inl")
        return found

    @property
    def derived(self):
        chosen = self.design
        unit = tables.load(self.folder).resistor(UNIT_MODEL, "tt").unit(chosen.unit_l)
        finger = chosen.string_current(unit)
        return {"r_load": chosen.load_units * unit, "r_int": chosen.interpolator_units * unit,
                "tail_current": chosen.tail.nf * finger}

    @property
    def drops(self):
        return drops_of(self.measured)

    @property
    def hard_misses(self):
        return [entry["row"].name for entry in self.rows if not entry["met"] and entry["row"].name in HARD]




def _hard_errors(found, limits):
    missed = set()
    for corner, positions in found.items():
        for position, values in positions.items():
            for crossing in ("a2", "i2", "b2", "a3", "i3", "b3"):
                if abs(values[crossing]["zc_mv"]) > limits["error"] - ERROR_MARGIN:
                    missed.add(f"error_{crossing}")
    return sorted(missed)


def drawn_leaders(ranked):
    """The leaders that the layout generator draws, in their order."""
    drawn = [found for found in ranked if "layout" not in found.hard]
    if not drawn:
        refused = ranked[0].figures.layout if ranked and ranked[0].figures else ("no leader",)
        raise SizerError("the layout generator refuses every leading sizing: " + "; ".join(refused))
    return drawn


def size(chosen_spec, folder, jobs=2, generations=GENERATIONS, population=POPULATION, report=print):
    started = time.monotonic()
    limits = limits_of(chosen_spec)
    tap_step = chosen_spec.input_range / 2 ** (chosen_spec.resolution - 1)
    if abs(tap_step / (2 * benches.STEP) - round(tap_step / (2 * benches.STEP))) > 1e-6:
        raise SizerError(f"input_range: the benches sweep in {benches.STEP * 1000:g} mV steps, so "
                         f"the {tap_step * 1000:g} mV tap step must be a multiple of "
                         f"{2 * benches.STEP * 1000:g} mV")
    known = budget.corners(chosen_spec.limits_path)
    corner_list = [known[name] for name in chosen_spec.corners]
    for corner in corner_list:
        if abs(corner.vdd - chosen_spec.supply) > 1e-9:
            raise SizerError(f"corner {corner.name} of {chosen_spec.limits_path} runs at "
                             f"{corner.vdd:g} V, not at the supply of {chosen_spec.path} "
                             f"({chosen_spec.supply:g} V)")
    held = tables.load(folder)
    for corner in corner_list:
        for model in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            held.mos(model, corner.name)
        held.resistor(UNIT_MODEL, corner.name)

    start = make_design(HAND, chosen_spec)
    factors = calibrate(start, held, folder, corner_list, chosen_spec, jobs)
    report(f"calibrated the quick model at the hand sizes ({time.monotonic() - started:.0f} s)")
    search = Search(chosen_spec, held, corner_list, factors, limits)
    search.candidate(HAND)
    best = search.run(HAND, generations, population, jobs)
    report(f"searched {len(search.archive)} sizings, {len(search.feasible())} hold the supply, "
           f"area, error and layout rows ({time.monotonic() - started:.0f} s)")

    # the quick model is set again at the best sizing; the leaders are ranked afresh and the
    # best of them stepped further
    ranked = search.ranked() or [best]
    leader = make_design(ranked[0].sizing, chosen_spec)
    search.factors = calibrate(leader, held, folder, corner_list, chosen_spec, jobs)
    search._seen = {}
    leaders = [search.candidate(found.sizing) for found in ranked[:RERANK]]
    leaders.append(search.polish(min(leaders, key=lambda found: found.score).sizing))
    unique = {found.sizing: found for found in leaders}.values()
    ranked = sorted(unique, key=lambda found: (bool(found.hard), found.score))
    report(f"calibrated again at the best sizing and stepped from it "
           f"({time.monotonic() - started:.0f} s)")

    # the error rows that bind are held by the full model, best candidates first
    tries = []
    chosen = measured = None
    for found in drawn_leaders(ranked)[:TRIES]:
        trial = make_design(found.sizing, chosen_spec)
        try:
            values = full(trial, folder, corner_list, jobs=jobs)
        except (budget.BudgetError, tables.TableError, ValueError) as error:
            tries.append((found.sizing, [f"the full model ({error})"]))
            continue
        missed = _hard_errors(values, limits)
        tries.append((found.sizing, missed))
        if chosen is None or not missed:
            chosen, final, measured = found.sizing, trial, values
        if not missed:
            break
    if measured is None:
        raise SizerError("the full model failed on every sizing tried: " + "; ".join(
            missed[0] for _, missed in tries))
    report(f"ran the full model on {len(tries)} sizings ({time.monotonic() - started:.0f} s)")
    rows = predict(chosen_spec, final, measured, limits)
    return Result(chosen_spec, chosen, final, rows, inl_budget(rows, chosen_spec), search, tries,
                  time.monotonic() - started, folder, measured)


# DESIGN FILE
def _number(value):
    value = float(value)
    return f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.4e}"


def _mos_table(name, mos, note=""):
    return [f"[{name}]", f'model = "{mos.model}"', f"w = {_number(mos.w)}" + note,
            f"l = {_number(mos.l)}", f"nf = {mos.nf}", ""]


def _position(key):
    return key if isinstance(key, str) else f"{key[0]} slice_pos {key[1]}"


def render(result, command):
    chosen, sizing = result.design, result.sizing
    lines = [f"# Generated by {command}; do not edit. gerfold/sizer.py writes it.", "",
             f'kit = "{chosen.kit}"', f'cell = "{chosen.cell}"', "",
             "[supply]", f"vdd = {_number(chosen.vdd)}", "",
             "[range]", f"reflo = {_number(chosen.reflo)}", f"width = {_number(chosen.width)}",
             f"segments = {chosen.segments}", f"extension = {chosen.extension}", "",
             "[folders]", f"a = {list(chosen.taps_a)}", f"b = {list(chosen.taps_b)}",
             f"dummy_offset = {chosen.dummy_offset}", "",
             "[unit_resistor]", f'model = "{chosen.unit_model}"', f"w = {_number(chosen.unit_w)}",
             f"l = {_number(chosen.unit_l)}", "",
             "[load]", f"units = {chosen.load_units}", "",
             "[interpolator]", f"units = {chosen.interpolator_units}", ""]
    lines += _mos_table("pair", chosen.pair)
    lines += _mos_table("tail", chosen.tail)
    lines += _mos_table("bleed", chosen.bleed)
    lines += ["[bias]", f"ibias = {_number(chosen.ibias)}", ""]
    lines[-1:] = [f"units = {chosen.bias_units}", ""]
    lines += _mos_table("bias.nsink", chosen.nsink)
    lines += _mos_table("bias.pref", chosen.pref)
    lines += _mos_table("bias.amp_in", chosen.amp_in)
    lines += _mos_table("bias.amp_load", chosen.amp_load)
    lines += _mos_table("bias.amp_tail", chosen.amp_tail)
    lines += _mos_table("bias.amp_ref", chosen.amp_ref)

    # derived values at tt, for reading
    derived = result.derived
    lines += ["[sizing]",
              f"r_load_ohm = {_number(derived['r_load'])}           # at tt",
              f"r_int_ohm = {_number(derived['r_int'])}",
              f"bleed_ratio = {_number(chosen.bleed.nf / chosen.tail.nf)}          # bleed over tail current",
              f"tail_current_a = {_number(derived['tail_current'])}",
              f"area_um2 = {_number(area.area(chosen).area)}",
              f"area_reserve_um2 = {_number(RESERVE)}",
              f"feasible = {'true' if not result.misses else 'false'}",
              f"misses = [{', '.join(repr(name).replace(chr(39), chr(34)) for name in result.misses)}]",
              ""]

    inl = result.inl
    lines += ["[inl]                      # at 3 sigma, at the converter's input",
              f"ladder_mv = {_number(inl['ladder_mv'])}",
              f"folder_mv = {_number(inl['folder_mv'])}",
              f"sum_mv = {_number(inl['sum_mv'])}",
              f"limit_mv = {_number(inl['limit_mv'])}",
              f"comparator_allowed_mv = {_number(inl['comparator_allowed_mv'])}   # 3 sigma at the comparator's input",
              f"least_slope = {_number(inl['least_slope'])}",
              f"met = {'true' if inl['met'] else 'false'}", ""]

    for entry in result.rows:
        row = entry["row"]
        key, value, margin = entry["worst"]
        lines += [f"[predicted.{row.name}]", f'unit = "{row.unit}"']
        if row.low is not None:
            lines.append(f"min = {_number(row.low)}")
        if row.high is not None:
            lines.append(f"max = {_number(row.high)}")
        lines += [f'worst = "{_position(key)}"', f"figure = {_number(value)}", f"margin = {_number(margin)}",
                  f"met = {'true' if entry['met'] else 'false'}"]
        if "sense" in entry:
            lines.append(f"sense = {entry['sense']:<2}                 # sign of d(P - N)/dVIN, 0 where it differs")
        corners = {}
        for point, figure in entry["values"].items():
            if isinstance(point, str):
                continue
            corners.setdefault(point[0], []).append((point[1], figure, entry["margins"][point]))
        for corner, points in corners.items():
            points.sort()
            lines.append(f"{corner} = [{', '.join(_number(figure) for _, figure, _ in points)}]")
            lines.append(f"{corner}_margin = [{', '.join(_number(m) for _, _, m in points)}]")
        lines.append("")
    lines += drop_tables(result.drops, result.spec.corners)
    return "\n".join(lines).rstrip() + "\n"


def drop_tables(drops, corners):
    """The [predicted_drop.*] tables of the design file, one list per corner over DROP_POSITIONS."""
    lines = ["# load drop at each direct crossing, VDD less the mean of the output pair, and the",
             "# bleed as one node's current over the tail current of the crossing's pair", ""]
    for crossing in DROP_CROSSINGS:
        lines += [f"[predicted_drop.{crossing}]", 'unit = "mV"']
        for corner in corners:
            points = [drops[(corner, position)][crossing] for position in DROP_POSITIONS]
            lines.append(f"{corner} = [{', '.join(_number(p['drop_mv']) for p in points)}]")
            lines.append(f"{corner}_bleed = [{', '.join(_number(p['bleed_share']) for p in points)}]")
        lines.append("")
    return lines


# REPORT
FAMILY_ROWS = {"slope": "slope_*", "sigma": "sigma_*", "bandwidth": "bandwidth_*",
               "tail": "bottom tails at slice_pos 0, error_a1, error_i1, error_b1",
               "top": "top pair at slice_pos 6, slope and error of fold 4",
               "bleed": "PMOS bleed in saturation",
               "ends": "error_*1 and error_*4"}


def report_lines(result):
    lines = []
    chosen = result.design
    lines.append(f"sized in {result.seconds:.0f} s: tail {chosen.tail.nf} x "
                 f"{result.derived['tail_current'] / chosen.tail.nf * 1e6:.3g} uA, "
                 f"pair {chosen.pair.w:g}/{chosen.pair.l:g} um, R_L {result.derived['r_load'] / 1e3:.1f} kOhm, "
                 f"R_int {result.derived['r_int'] / 1e3:.1f} kOhm, bleed {chosen.bleed.nf / chosen.tail.nf:.2f}, "
                 f"REFLO {chosen.reflo:g} V, {area.area(chosen).area:.0f} um2")
    for entry in result.rows:
        key, value, margin = entry["worst"]
        lines.append(f"row {entry['row'].name:16s} {'met ' if entry['met'] else 'MISS'} "
                     f"{_number(value)} {entry['row'].unit} at {_position(key)}, margin {_number(margin)}")
    inl = result.inl
    lines.append(f"inl {'met ' if inl['met'] else 'MISS'} {inl['sum_mv']:.2f} mV of {inl['limit_mv']:.2f} mV "
                 f"(ladder {inl['ladder_mv']:.2f}, folder {inl['folder_mv']:.2f}); the comparator may add "
                 f"{inl['comparator_allowed_mv']:.2f} mV at 3 sigma at its input")
    if not inl["met"]:
        lines.append(f"inl: the sizing misses 6.25 mV by {inl['sum_mv'] - inl['limit_mv']:.2f} mV before "
                     f"the comparator")
    binding = min((entry for entry in result.rows), key=lambda entry: entry["worst"][2]
                  / max(abs(entry["row"].high or entry["row"].low or 1.0), 1e-9))
    lines.append(f"binding row: {binding['row'].name}")
    for sizing, missed in result.tries:
        if missed:
            lines.append(f"full model: a candidate missed {', '.join(missed)} and was passed over")
    if result.misses:
        best = result.search.best_by_family()
        lines.append("out of reach: the best figure any searched sizing reached while the supply, "
                     "area, fold 2 and 3 error and layout rows held (quick model)")
        figures = {"slope": ("slope", "V/V, least"), "sigma": ("sigma", "mV, largest"),
                   "bandwidth": ("bandwidth", "MHz, least"),
                   "tail": ("tail_headroom", "V over VDSAT, least"),
                   "top": ("top_headroom", "V over VDSAT, least"),
                   "bleed": ("bleed_headroom", "V over VDSAT, least"),
                   "ends": ("error_ends", "mV, largest at folds 1 and 4")}
        for family, found in best.items():
            name, unit = figures[family]
            value = getattr(found.figures, name)
            lines.append(f"best {family:9s} {value:.3g} {unit} ({FAMILY_ROWS[family]})")
        lines.append("trade front (quick model): slope V/V, bandwidth at ss_hot MHz, sigma mV, current uA, area um2")
        for found in result.search.front():
            f = found.figures
            lines.append(f"front {f.slope:5.2f} {f.bandwidth_ss_hot:6.1f} {f.sigma:5.2f} {f.supply:6.1f} {f.area:7.0f}")
    return lines


def command(args):
    try:
        chosen_spec = specs.load(args.spec)
    except specs.SpecError as error:
        raise SizerError(str(error)) from None
    try:
        result = size(chosen_spec, args.tables, jobs=args.jobs,
                      report=lambda line: print(f"gerfold size: {line}", flush=True))
    except tables.TableError as error:
        raise SizerError(str(error)) from None
    for line in report_lines(result):
        print(line)
    if result.misses and not args.compromise:
        print(f"gerfold size: no sizing meets every row ({len(result.misses)} missed); nothing written. "
              f"--compromise writes the best sizing with the rows it misses", flush=True)
        return 1
    text = render(result, "python3 -m gerfold " + " ".join(args.argv))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out + ".partial", "w") as handle:
        handle.write(text)
    os.replace(args.out + ".partial", args.out)
    print(f"wrote {args.out}" + (f" (misses {len(result.misses)} rows)" if result.misses else ""))
    return 0
