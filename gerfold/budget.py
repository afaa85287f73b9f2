"""Budget equations of the fold slice, evaluated from the gm/ID tables."""

import json
import math
import os
import re
from dataclasses import dataclass

import numpy as np
import sympy as sp
from scipy.optimize import brentq

from gerfold import benches, circuit, decompose, mismatch

LIMITS = "signoff/fold_slice.limits.toml"
EXTRACTED = "build/extracted/fold_slice_oriented.spice"
PIN_LOAD = 50e-15          # F, the bench's load on every output pin
FREQUENCY = 30e6           # Hz, the bandwidth row
OUTPUT_NODES = ("ap", "an", "ip", "in", "bp", "bn", "cp", "cn")
GROUPS = decompose.GROUPS


class BudgetError(Exception):
    pass


# RELATIONS
g, I, R_L, R_int, C, b, D = sp.symbols("g I R_L R_int C b D", positive=True)
R, Cx, Cd, Cf, f = sp.symbols("R C_x C_d C_f f", positive=True)
tau_d, tau_i = sp.symbols("tau_d tau_i", positive=True)
s = sp.I * 2 * sp.pi * f

RELATIONS = {
    # slope of a direct crossing and the load drop at a crossing
    "slope": g * I / 2 * R_L * R_int / (R_L + R_int),
    "drop": (sp.Rational(5, 2) - b) * I * R_L,
    # gain-bandwidth of a single-pole direct node; R_L, R_int and the bleed cancel
    "gain_bandwidth": g * I / (4 * sp.pi * C),
    "pole": 1 / (2 * sp.pi * R * C),
    # the tap: VIN feeds it through C_f (alpha C_x for a common source that follows VIN by
    # alpha), its own capacitance is C_x; with a decoupling C_d a zero at 1/(R C_d) and a pole
    # at 1/(R (C_d + C_x)), and a high-frequency drive of 1 - C_f / (C_d + C_x)
    "tap_drive": 1 - s * R * Cf / (1 + s * R * (Cx + Cd)),
    # the interpolated output adds the direct and the interpolator time constants
    "interpolated_bandwidth": 1 / (2 * sp.pi * (tau_d + tau_i)),
}

_numeric = {
    "slope": sp.lambdify((g, I, R_L, R_int), RELATIONS["slope"]),
    "gain_bandwidth": sp.lambdify((g, I, C), RELATIONS["gain_bandwidth"]),
    "pole": sp.lambdify((R, C), RELATIONS["pole"]),
    "tap_drive": sp.lambdify((R, Cx, Cf, Cd, f), RELATIONS["tap_drive"]),
    "interpolated_bandwidth": sp.lambdify((tau_d, tau_i), RELATIONS["interpolated_bandwidth"]),
}


def relation(name, *values):
    return complex(_numeric[name](*values)) if name == "tap_drive" else float(_numeric[name](*values))


def inl(ladder_error, folder_offset, comparator_offset, slope, width):
    """Worst INL at the input (V): each argument a sequence over crossings and corners.

    ladder_error is |dR/R| of the ladder, the offsets are already at 3 sigma, slope the
    smallest folder slope.
    """
    for name, values in (("ladder", ladder_error), ("folder", folder_offset),
                         ("comparator", comparator_offset), ("slope", slope)):
        if len(values) == 0:
            raise BudgetError(f"INL: no {name} terms")
    return (width / 2 * max(abs(v) for v in ladder_error)
            + max(abs(v) for v in folder_offset)
            + max(abs(v) for v in comparator_offset) / min(abs(v) for v in slope))


def worst(values, largest=True):
    """(key, value) of the largest (or least) value of a mapping; ties go to the first key."""
    if not values:
        raise BudgetError("nothing to pick a worst from")
    pick = max if largest else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


def corners(path=LIMITS):
    try:
        entries = decompose.load_corners(None, path)
    except decompose.DecomposeError as error:
        raise BudgetError(str(error)) from None
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["temp"]),
                                  float(entry["vdd"]), entry.get("res", "typical"),
                                  entry.get("cap", "typical"))
            for entry in entries}


# NETWORK
SEGMENTS = 6               # pi sections of a distributed resistor string


class Network:
    """Nodal model of the output nodes, their strings (as pi sections) and lumped elements.

    Node 0 is AC ground (VDD and VSS); every other node is named.
    """

    def __init__(self):
        self.nodes = {}
        self.resistors = []
        self.capacitors = []
        self.conductances = []

    def node(self, name):
        if name is None:
            return None
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes[name]

    def resistor(self, a, b, value):
        if not value > 0:
            raise BudgetError(f"resistor {a}-{b} of {value} Ohm")
        self.resistors.append((self.node(a), self.node(b), value))

    def capacitor(self, a, b, value):
        if value < 0:
            raise BudgetError(f"capacitor {a}-{b} of {value} F")
        self.capacitors.append((self.node(a), self.node(b), value))

    def conductance(self, a, value):
        self.conductances.append((self.node(a), value))

    def string(self, name, a, b, resistance, capacitance, segments=SEGMENTS):
        """A distributed string from a to b (either may be None, AC ground)."""
        ends = [a] + [f"{name}.{k}" for k in range(1, segments)] + [b]
        for k in range(segments):
            self.resistor(ends[k], ends[k + 1], resistance / segments)
            self.capacitor(ends[k], None, capacitance / segments / 2)
            self.capacitor(ends[k + 1], None, capacitance / segments / 2)

    def _stamped(self):
        """Conductance and capacitance matrices, built once the elements are all in."""
        held = (len(self.nodes), len(self.resistors), len(self.capacitors), len(self.conductances))
        if getattr(self, "_held", None) != held:
            size = len(self.nodes)
            conductance = np.zeros((size, size))
            capacitance = np.zeros((size, size))

            def stamp(y, a, b, value):
                for one, other in ((a, b), (b, a)):
                    if one is not None:
                        y[one, one] += value
                        if other is not None:
                            y[one, other] -= value

            for a, b, value in self.resistors:
                stamp(conductance, a, b, 1 / value)
            for a, b, value in self.capacitors:
                stamp(capacitance, a, b, value)
            for a, value in self.conductances:
                stamp(conductance, a, None, value)
            self._matrices = (conductance, capacitance)
            self._held = held
        return self._matrices

    def matrix(self, frequency=0.0):
        conductance, capacitance = self._stamped()
        return conductance + (2j * math.pi * frequency) * capacitance

    def impedance(self, frequency=0.0):
        return np.linalg.inv(self.matrix(frequency))

    def columns(self, frequency, nodes):
        """Columns of the impedance matrix at the given node indices; every element here is
        reciprocal, so they are its rows as well."""
        size = len(self.nodes)
        unit = np.zeros((size, len(nodes)))
        for column, node in enumerate(nodes):
            unit[node, column] = 1.0
        return np.linalg.solve(self.matrix(frequency), unit)


def ring_strings(units):
    """(name, end nodes, units) of the ring strings, named as the decomposition names them."""
    names = {"ap": "outa_p", "an": "outa_n", "ip": "outi_p", "in": "outi_n",
             "bp": "outb_p", "bn": "outb_n"}
    found = []
    for a, b_ in (("ap", "ip"), ("ip", "bp"), ("an", "in"), ("in", "bn")):
        found.append((_string_name(names[a], names[b_]), (a, b_), units))
    for a, b_ in (("bp", "an"), ("bn", "ap")):
        found.append((_string_name(names[a], names[b_]), (a, b_), 2 * units))
    return found


def _string_name(a, b_):
    first, second = sorted((a, b_))
    return f"R({first},{second})"


# THE SLICE
@dataclass
class PairState:
    vs: float
    i_in: float
    i_ref: float
    i_tail: float
    gm_in: float
    gm_ref: float
    gmb_in: float
    gmb_ref: float
    gds_in: float
    gds_ref: float
    g_tail: float
    gm_tail: float
    vgs_ref: float


class Slice:
    """The DC and small-signal model of the slice at one corner and slice position."""

    def __init__(self, chosen, tables, corner, slice_pos=0, decoupling=0.0):
        self.design = chosen
        self.decoupling = decoupling  # F from every used tap to VSS
        self.corner = corner
        self.slice_pos = slice_pos
        self.vdd = corner.vdd
        self.pair = tables.mos(chosen.pair.model, corner.name)
        self.tail = tables.mos(chosen.tail.model, corner.name)
        self.bleed = tables.mos(chosen.bleed.model, corner.name)
        self.nsink = tables.mos(chosen.nsink.model, corner.name)
        self.pref = tables.mos(chosen.pref.model, corner.name)
        unit = tables.resistor(chosen.unit_model, corner.name)
        self.unit_head = unit.head
        self.unit_body = unit.body(chosen.unit_l)
        self.unit = unit.unit(chosen.unit_l)
        self.unit_cap = unit.cap(chosen.unit_l)
        self.r_load = chosen.load_units * self.unit
        self.r_ring = chosen.interpolator_units * self.unit
        self._sources = {}
        self._solved = {}
        self._bias()
        self._ladder()

    # BIAS
    def _diode(self, table, mos, current):
        """VGS of a diode-connected device carrying current."""
        vgs = 0.5
        for _ in range(30):
            new = table.vgs_for(current / mos.w, vds=vgs, vsb=0.0, l=mos.l)
            if abs(new - vgs) < 1e-7:
                return new
            vgs = new
        return vgs

    def _bias(self):
        """The bias cell with its amplifier taken as ideal, so that MP holds REFLO on the string.

        MPD carries MP's current at its own VSD, MNS sets NBIAS from it, and the bleed's PBIAS
        is MNSINK's copy in the MPREF diode.
        """
        chosen = self.design
        v_reflo = chosen.reflo + self.slice_pos * chosen.tap_step
        self.i_string = chosen.string_current(self.unit)
        v_pd = self.pref.vgs_for(self.i_string / chosen.pref.w, self.vdd - v_reflo, 0.0, chosen.pref.l)
        self.i_diode = self.pref.at("id_w", vgs=v_pd, vds=v_pd, vsb=0.0, l=chosen.pref.l) * chosen.pref.w
        self.v_nbias = self.nsink.vgs_for(self.i_diode / chosen.nsink.w, self.vdd - v_pd, 0.0,
                                          chosen.nsink.l)
        v_pbias = self.vdd - v_pd
        for _ in range(40):
            i_sink = self.nsink.at("id_w", vgs=self.v_nbias, vds=v_pbias, vsb=0.0,
                                   l=chosen.nsink.l) * chosen.nsink.w
            new = self.vdd - self._diode(self.pref, chosen.pref, i_sink)
            if abs(new - v_pbias) < 1e-7:
                break
            v_pbias = new
        self.i_sink = i_sink
        self.v_sg = self.vdd - v_pbias

        # IBIAS and the amplifier's tail at its width ratio
        amplifier = chosen.ibias * (1 + chosen.amp_tail.w / chosen.amp_ref.w)
        self.i_cell = amplifier + self.i_string + self.i_diode + self.i_sink

    def tail_current(self, vds):
        vds = min(max(vds, 0.0), self.vdd)
        return self.tail.at("id_w", vgs=self.v_nbias, vds=vds, vsb=0.0,
                            l=self.design.tail.l) * self.design.tail.w

    def bleed_current(self, vout):
        vsd = min(max(self.vdd - vout, 0.0), self.vdd)
        return self.bleed.at("id_w", vgs=self.v_sg, vds=vsd, vsb=0.0,
                             l=self.design.bleed.l) * self.design.bleed.w

    # LADDER
    def _ladder(self):
        """Unit counts below every used tap and the tap voltages with their Thevenin resistance."""
        chosen = self.design
        shift = self.slice_pos * chosen.tap_step
        self.v_refbot = chosen.refbot + shift
        self.v_reflo = chosen.reflo + shift
        self.v_refhi = chosen.reflo + chosen.width + shift
        low_units = 2 * chosen.extension
        high_units = 2 * chosen.segments
        self.ladder_units = (low_units, high_units)

        def units_above_reflo(tap):
            return 1 + 2 * tap  # a half segment, then two units a segment

        self.tap_units = {}
        for tap in chosen.used_taps:
            if tap >= 0:
                self.tap_units[tap] = units_above_reflo(tap)
            else:
                self.tap_units[tap] = units_above_reflo(tap)  # negative: below REFLO
        self.tap_voltage = {}
        self.tap_resistance = {}
        for tap, units in self.tap_units.items():
            if units >= 0:
                above = high_units - units
                self.tap_voltage[tap] = self.v_reflo + (self.v_refhi - self.v_reflo) * units / high_units
                self.tap_resistance[tap] = self.unit * units * above / high_units
            else:
                below = low_units + units
                self.tap_voltage[tap] = (self.v_refbot + (self.v_reflo - self.v_refbot)
                                         * below / low_units)
                self.tap_resistance[tap] = self.unit * below * (-units) / low_units
        self.ladder_current = (self.v_refhi - self.v_reflo) / (high_units * self.unit)

    def references(self, folder):
        chosen = self.design
        taps = chosen.taps_a if folder == "a" else chosen.taps_b
        return [taps[0] + chosen.dummy_offset] + list(taps)

    # PAIRS
    def pair_state(self, vin, vref, vout_in, vout_ref):
        chosen = self.design
        mos = chosen.pair

        def current(vg, vs, vout):
            vgs = max(vg - vs, 0.0)
            if vgs <= 0:
                return 0.0
            return self.pair.at("id_w", vgs=vgs, vds=max(vout - vs, 0.0), vsb=vs, l=mos.l) * mos.w

        def balance(vs):
            return current(vin, vs, vout_in) + current(vref, vs, vout_ref) - self.tail_current(vs)

        top = min(max(vin, vref), float(max(self.pair.vsb))) - 1e-6
        bottom = max(1e-6, max(vin, vref) - float(max(self.pair.vgs)) + 1e-6)
        vs = None
        # the source moves by millivolts between calls, so a narrow bracket round the last
        # solution of the same pair is tried before the whole range
        last = self._sources.get((vref, vout_in > vout_ref))
        if last is not None:
            low, high = max(bottom, last - 0.004), min(top, last + 0.004)
            if low < high and balance(low) * balance(high) < 0:
                vs = brentq(balance, low, high, xtol=1e-9)
        if vs is None:
            try:
                vs = brentq(balance, bottom, top, xtol=1e-9)
            except ValueError:
                raise BudgetError(f"{self.corner.name}: no pair source voltage for VIN {vin:.3f} V "
                                  f"against {vref:.3f} V") from None
        self._sources[(vref, vout_in > vout_ref)] = vs
        state = PairState(vs=vs, i_in=current(vin, vs, vout_in), i_ref=current(vref, vs, vout_ref),
                          i_tail=self.tail_current(vs), gm_in=0, gm_ref=0, gmb_in=0, gmb_ref=0,
                          gds_in=0, gds_ref=0, g_tail=0, gm_tail=0, vgs_ref=vref - vs)
        for side, vg, vout, current in (("in", vin, vout_in, state.i_in),
                                        ("ref", vref, vout_ref, state.i_ref)):
            bias = dict(vgs=max(vg - vs, 0.0), vds=max(vout - vs, 0.0), vsb=vs, l=mos.l)
            for name, quantity in (("gm", "gm"), ("gmb", "gmbs"), ("gds", "gds")):
                setattr(state, f"{name}_{side}", _conductance(self.pair, quantity, bias, current, mos.w))
        bias = dict(vgs=self.v_nbias, vds=min(max(vs, 0.0), self.vdd), vsb=0.0, l=chosen.tail.l)
        state.g_tail = _conductance(self.tail, "gds", bias, state.i_tail, chosen.tail.w)
        state.gm_tail = _conductance(self.tail, "gm", bias, state.i_tail, chosen.tail.w)
        return state

    def folder_pairs(self, folder, vin, volts):
        """The five pairs of a folder (dummy first) with the node each side drains into."""
        p, n = f"{folder}p", f"{folder}n"
        found = []
        for k, tap in enumerate(self.references(folder)):
            node_in, node_ref = (n, p) if k % 2 else (p, n)
            state = self.pair_state(vin, self.tap_voltage[tap], volts[node_in], volts[node_ref])
            found.append((k, tap, node_in, node_ref, state))
        return found

    # NETWORK OF THE OUTPUT NODES
    def network(self, drains=None, capacitances=None, coupling=None):
        chosen = self.design
        net = Network()
        for node in OUTPUT_NODES:
            net.node(node)
        for node in ("ap", "an", "bp", "bn"):
            net.string(f"load_{node}", node, None, self.r_load, self.unit_cap * chosen.load_units)
        ring_cap = self.unit_cap * chosen.interpolator_units
        for a, b_ in (("ap", "ip"), ("ip", "bp"), ("an", "in"), ("in", "bn"),
                      ("bp", "cp"), ("cp", "an"), ("bn", "cn"), ("cn", "ap")):
            net.string(f"ring_{a}_{b_}", a, b_, self.r_ring, ring_cap)
        for node, value in (drains or {}).items():
            net.conductance(node, value)
        for node, value in (capacitances or {}).items():
            net.capacitor(node, None, value)
        for output, value in (coupling or {}).items():
            net.capacitor(f"{output}p", f"{output}n", value)
        return net

    # DC SOLUTION
    def solve(self, vin, iterations=8):
        """Node voltages, pair states and bleed currents at an input voltage."""
        if vin in self._solved:
            return self._solved[vin]
        net = self.network()
        z = net.impedance().real
        index = net.nodes
        # the last solution is a close start: the input moves by millivolts between calls
        volts = dict(getattr(self, "_start", None) or {node: self.vdd - 0.4 for node in OUTPUT_NODES})
        for _ in range(iterations):
            pairs = {folder: self.folder_pairs(folder, vin, volts) for folder in "ab"}
            into = np.zeros(len(index))
            for folder in "ab":
                for _, _, node_in, node_ref, state in pairs[folder]:
                    into[index[node_in]] -= state.i_in
                    into[index[node_ref]] -= state.i_ref
            bleed = {node: self.bleed_current(volts[node]) for node in ("ap", "an", "bp", "bn")}
            for node, value in bleed.items():
                into[index[node]] += value
            solved = self.vdd + z @ into
            new = {node: float(solved[index[node]]) for node in OUTPUT_NODES}
            change = max(abs(new[k] - volts[k]) for k in volts)
            volts = new
            if change < 1e-8:
                break
        self._start = volts
        self._solved[vin] = (volts, pairs, bleed)
        return volts, pairs, bleed

    def differential(self, output, vin):
        volts, _, _ = self.solve(vin)
        return volts[f"{output}p"] - volts[f"{output}n"]

    def crossing(self, output, fold):
        """VIN (V) at the crossing, searched within the bench's window of the ideal input."""
        ideal = self.ideal(output, fold)
        near = (ideal - 0.0125, ideal + 0.0125)
        # the output is nearly linear here, so a secant step lands in a few solves
        x0, x1 = ideal, ideal + 0.0005
        f0, f1 = self.differential(output, x0), self.differential(output, x1)
        for _ in range(12):
            if f1 == f0 or not near[0] <= x1 <= near[1]:
                break
            x0, x1, f0 = x1, x1 - f1 * (x1 - x0) / (f1 - f0), f1
            f1 = self.differential(output, x1)
            if abs(x1 - x0) < 1e-8:
                if near[0] <= x1 <= near[1]:
                    return x1
                break
        if self.differential(output, near[0]) * self.differential(output, near[1]) < 0:
            return brentq(lambda x: self.differential(output, x), *near, xtol=1e-8)
        low, high = ideal - benches.WINDOW, ideal + benches.WINDOW
        probe = np.linspace(low, high, 17)
        values = [self.differential(output, x) for x in probe]
        best = None
        for k in range(len(probe) - 1):
            if values[k] == 0 or values[k] * values[k + 1] < 0:
                if best is None or abs(probe[k] - ideal) < abs(best[0] - ideal):
                    best = (probe[k], probe[k + 1])
        if best is None:
            raise BudgetError(f"{self.corner.name} slice_pos {self.slice_pos}: no crossing of "
                              f"{output}{fold} within {benches.WINDOW * 1000:g} mV")
        return brentq(lambda x: self.differential(output, x), *best, xtol=1e-8)

    def ideal(self, output, fold):
        chosen = self.design
        a = chosen.tap_voltage(chosen.taps_a[fold - 1], self.slice_pos)
        b_ = chosen.tap_voltage(chosen.taps_b[fold - 1], self.slice_pos)
        return {"a": a, "b": b_, "i": (a + b_) / 2}[output]

    # SMALL SIGNAL
    def drain_conductance(self, volts, pairs, bleed):
        drains = dict.fromkeys(OUTPUT_NODES, 0.0)
        for folder in "ab":
            for _, _, node_in, node_ref, st in pairs[folder]:
                source = _source_conductance(st)
                # a drain sees its device's gds, degenerated by what holds the common source
                drains[node_in] += st.gds_in * (source - st.gm_in - st.gmb_in - st.gds_in) / source
                drains[node_ref] += st.gds_ref * (source - st.gm_ref - st.gmb_ref - st.gds_ref) / source
        for node in ("ap", "an", "bp", "bn"):
            vsd = max(self.vdd - volts[node], 0.0)
            bias = dict(vgs=self.v_sg, vds=vsd, vsb=0.0, l=self.design.bleed.l)
            drains[node] += _conductance(self.bleed, "gds", bias, bleed[node], self.design.bleed.w)
        return drains

    def small_signal(self, vin):
        """The DC solution and the low-frequency impedance matrix of the output nodes."""
        volts, pairs, bleed = self.solve(vin)
        net = self.network(self.drain_conductance(volts, pairs, bleed))
        return volts, pairs, bleed, net.nodes, net.impedance().real

    @staticmethod
    def _pair_response(st, gate_in=0.0, gate_ref=0.0, tail=0.0):
        """Changes of the two drain currents for gate steps and an extra tail current."""
        vs = (st.gm_in * gate_in + st.gm_ref * gate_ref - tail) / _source_conductance(st)
        d_in = st.gm_in * gate_in - (st.gm_in + st.gmb_in + st.gds_in) * vs
        d_ref = st.gm_ref * gate_ref - (st.gm_ref + st.gmb_ref + st.gds_ref) * vs
        return d_in, d_ref

    def terms(self, output, fold, parasitics=None):
        """Every budget term of one crossing, keyed as the decomposition names them."""
        x = self.crossing(output, fold)
        volts, pairs, bleed, index, z = self.small_signal(x)
        p, n = index[f"{output}p"], index[f"{output}n"]
        sense = z[p] - z[n]  # differential output per unit current into each node

        def shift(currents):
            """Crossing shift (V) for node currents (A, into the node), before dividing by the slope."""
            return -sum(sense[index[node]] * value for node, value in currents.items())

        # slope: every pair's response to VIN
        signal = {}
        for folder in "ab":
            for _, _, node_in, node_ref, st in pairs[folder]:
                d_in, d_ref = self._pair_response(st, gate_in=1.0)
                signal[node_in] = signal.get(node_in, 0.0) - d_in
                signal[node_ref] = signal.get(node_ref, 0.0) - d_ref
        slope = -shift(signal)

        terms = {"x_v": x, "zc_mv": (x - self.ideal(output, fold)) * 1000, "slope": slope}
        if output != "i":
            # load drop, VDD less the pair's mean, and the bleed over the crossing pair's tail
            nodes = (f"{output}p", f"{output}n")
            terms["drop_mv"] = (self.vdd - sum(volts[node] for node in nodes) / 2) * 1000
            terms["bleed_share"] = (sum(bleed[node] for node in nodes) / 2
                                    / pairs[output][fold][4].i_tail)
        terms.update(self.systematic(output, fold, slope))
        terms["zc_other_mv"] = terms["zc_mv"] - sum(terms[f"zc_{part}_mv"]
                                                    for part in ("residual", "dibl", "dummy"))

        # OFFSET
        shifts = {}
        chosen = self.design
        names = {"a": "XFA", "b": "XFB"}
        for folder in "ab":
            for k, tap, node_in, node_ref, st in pairs[folder]:
                for device, mos, side in ((f"MI{k}", chosen.pair, "in"), (f"MR{k}", chosen.pair, "ref")):
                    sigma = mismatch.vt_sigma(mos.model, mos.w, mos.l)
                    gate = {"gate_in": -sigma} if side == "in" else {"gate_ref": -sigma}
                    d_in, d_ref = self._pair_response(st, **gate)
                    shifts[f"{names[folder]}/{device}"] = shift({node_in: -d_in, node_ref: -d_ref}) / slope
                sigma = mismatch.vt_sigma(chosen.tail.model, chosen.tail.w, chosen.tail.l)
                d_in, d_ref = self._pair_response(st, tail=-st.gm_tail * sigma)
                shifts[f"{names[folder]}/MT{k}"] = shift({node_in: -d_in, node_ref: -d_ref}) / slope
            sigma = mismatch.vt_sigma(chosen.bleed.model, chosen.bleed.w, chosen.bleed.l)
            for device, node in (("MBP", f"{folder}p"), ("MBN", f"{folder}n")):
                vsd = max(self.vdd - volts[node], 0.0)
                bias = dict(vgs=self.v_sg, vds=vsd, vsb=0.0, l=chosen.bleed.l)
                gm = _conductance(self.bleed, "gm", bias, bleed[node], chosen.bleed.w)
                shifts[f"{names[folder]}/{device}"] = shift({node: -gm * sigma}) / slope

        # resistor strings
        unit_sigma = mismatch.unit_sigma(chosen.unit_model, chosen.unit_l, self.unit_head, self.unit_body)
        load_sigma = unit_sigma / math.sqrt(chosen.load_units)
        for folder in "ab":
            for node in (f"{folder}p", f"{folder}n"):
                current = (self.vdd - volts[node]) / self.r_load
                name = _string_name("vdd", f"out{folder}_{node[1]}")
                shifts[name] = shift({node: -current * load_sigma}) / slope
        for name, (a, b_), units in ring_strings(chosen.interpolator_units):
            current = (volts[a] - volts[b_]) / (units * self.unit)
            sigma = unit_sigma / math.sqrt(units)
            shifts[name] = shift({a: current * sigma, b_: -current * sigma}) / slope
        shifts.update(self._ladder_shifts(pairs, shift, slope, unit_sigma))

        # bias cell: each device scales every tail, or every tail and bleed together
        def scaled(tail, bleed_share):
            currents = {}
            for folder in "ab":
                for _, _, node_in, node_ref, st in pairs[folder]:
                    d_in, d_ref = self._pair_response(st, tail=tail * st.i_tail)
                    currents[node_in] = currents.get(node_in, 0.0) - d_in
                    currents[node_ref] = currents.get(node_ref, 0.0) - d_ref
            for node in ("ap", "an", "bp", "bn"):
                currents[node] = currents.get(node, 0.0) + bleed[node] * bleed_share
            return currents

        g_sink = self.nsink.at("gm_id", vgs=self.v_nbias, vds=self.vdd - self.v_sg, vsb=0.0,
                               l=chosen.nsink.l)
        g_pref = self.pref.at("gm_id", vgs=self.v_sg, vds=self.v_sg, vsb=0.0, l=chosen.pref.l)
        nsink_sigma = mismatch.vt_sigma(chosen.nsink.model, chosen.nsink.w, chosen.nsink.l)
        pref_sigma = mismatch.vt_sigma(chosen.pref.model, chosen.pref.w, chosen.pref.l)
        string_sigma = unit_sigma / math.sqrt(chosen.bias_units)
        amp_sigma = mismatch.vt_sigma(chosen.amp_in.model, chosen.amp_in.w, chosen.amp_in.l)
        # The loop holds MP's current, so a step in MP, MPD, MNS, the amplifier or the string
        # moves every tail and the bleed together; MNSINK and MPREF move the bleed alone.
        steps = {
            "MP": (g_pref * pref_sigma,) * 2,
            "MPD": (-g_pref * pref_sigma,) * 2,
            "MNS": (g_sink * nsink_sigma,) * 2,
            "MA1": (amp_sigma / chosen.bias_drop,) * 2,
            "MA2": (-amp_sigma / chosen.bias_drop,) * 2,
            "RB": (-string_sigma,) * 2,
            "MNSINK": (0.0, -g_sink * nsink_sigma),
            "MPREF": (0.0, g_pref * pref_sigma),
        }
        for device, (tail, bleed_share) in steps.items():
            shifts[f"XBIAS/{device}"] = shift(scaled(tail, bleed_share)) / slope

        # sigma groups in mV, named as the decomposition names them
        groups = dict.fromkeys(GROUPS, 0.0)
        for name, value in shifts.items():
            groups[group_of(name, fold)] += value ** 2
        for group in GROUPS:
            terms[group] = math.sqrt(groups[group]) * 1000
        terms["sigma"] = math.sqrt(sum(groups.values())) * 1000
        terms["shifts"] = {name: value * 1000 for name, value in shifts.items()}

        # BANDWIDTH
        terms.update(self._bandwidth(output, fold, x, volts, pairs, index, z, slope, parasitics))
        terms["idd_ua"] = self.supply(x) * 1e6
        return terms

    def _ladder_shifts(self, pairs, shift, slope, unit_sigma):
        """Shift of the crossing for each ladder string between used taps and the ends."""
        chosen = self.design
        # the string ends in ladder order, as unit counts from REFLO
        ends = [("refbot", -2 * chosen.extension), ("reflo", 0), ("refhi", 2 * chosen.segments)]
        ends += [(circuit.tap_net(t).lower(), self.tap_units[t]) for t in chosen.used_taps]
        ends.sort(key=lambda item: item[1])
        found = {}
        for (low, low_units), (high, high_units) in zip(ends, ends[1:]):
            units = high_units - low_units
            sigma = unit_sigma / math.sqrt(units)
            # a string's resistance step moves the taps of its own section of the ladder
            moved = {}
            section_low, section_high = (-2 * chosen.extension, 0) if high_units <= 0 else \
                (0, 2 * chosen.segments)
            v_low, v_high = ((self.v_refbot, self.v_reflo) if high_units <= 0
                             else (self.v_reflo, self.v_refhi))
            total = section_high - section_low
            for tap, tap_units in self.tap_units.items():
                if not section_low <= tap_units <= section_high:
                    continue
                below = tap_units - section_low
                fraction = below / total
                inside = 1.0 if high_units <= tap_units else 0.0
                moved[tap] = (v_high - v_low) * sigma * units / total * (inside - fraction)
            currents = {}
            for folder in "ab":
                for k, tap, node_in, node_ref, st in pairs[folder]:
                    if moved.get(tap):
                        d_in, d_ref = self._pair_response(st, gate_ref=moved[tap])
                        currents[node_in] = currents.get(node_in, 0.0) - d_in
                        currents[node_ref] = currents.get(node_ref, 0.0) - d_ref
            found[_string_name(low, high)] = shift(currents) / slope if currents else 0.0
        return found

    # CAPACITANCE AND POLES
    def node_capacitance(self, node, volts, pairs, parasitics=None):
        """Lumped capacitance terms (F) on an output node at the crossing bias.

        The resistor bodies are not lumped here; the network holds them along their strings.
        """
        chosen = self.design
        parasitics = parasitics or {}
        terms = {"pin": PIN_LOAD, "overlap": 0.0, "junction": 0.0,
                 "wiring": parasitics.get("wiring", {}).get(node, 0.0)}
        if node[0] == "i":
            return terms
        folder = node[0]
        vsd = max(self.vdd - volts[node], 0.0)
        devices = []  # (table, bias of the drain junction, total width) of every drain on the node
        for _, _, node_in, node_ref, st in pairs[folder]:
            for side_node, vg in ((node_in, None), (node_ref, st.vgs_ref + st.vs)):
                if side_node != node:
                    continue
                vds = max(volts[node] - st.vs, 0.01)
                bias = dict(vgs=max(st.vgs_ref, 0.0), vds=vds, vsb=st.vs, l=chosen.pair.l)
                terms["overlap"] += self.pair.at("cgd_w", **bias) * chosen.pair.w
                devices.append((self.pair, bias, chosen.pair.w))
        bias = dict(vgs=self.v_sg, vds=max(vsd, 0.01), vsb=0.0, l=chosen.bleed.l)
        terms["overlap"] += self.bleed.at("cgd_w", **bias) * chosen.bleed.w
        devices.append((self.bleed, bias, chosen.bleed.w))

        # drain junctions: the extraction's own diffusions where there is one, else the gate
        # edge alone, which is all the kit's model gives a device with no diffusion sizes
        diffusion = parasitics.get("diffusion")
        if diffusion is None:
            for table, bias, width in devices:
                terms["junction"] += table.at("cj_gate_w", **bias) * width
        else:
            for model, width, area, perimeter in diffusion.get(node, []):
                table, bias, _ = devices[-1] if model == chosen.bleed.model else devices[0]
                terms["junction"] += (table.at("cj_gate_w", **bias) * width
                                      + table.at("cj_area", **bias) * area
                                      + table.at("cj_side", **bias) * max(perimeter - width, 0.0))
        return terms

    def tap_coupling(self, tap, pairs, z, index, volts):
        """Capacitance (F) that loads a tap, and the one through which VIN drives it."""
        chosen = self.design
        load = feed = 0.0
        for folder in "ab":
            for _, ref_tap, node_in, node_ref, st in pairs[folder]:
                if ref_tap != tap:
                    continue
                bias = dict(vgs=max(st.vgs_ref, 0.0), vds=max(volts[node_ref] - st.vs, 0.01),
                            vsb=st.vs, l=chosen.pair.l)
                cgs = self.pair.at("cgs_w", **bias) * chosen.pair.w
                cgd = self.pair.at("cgd_w", **bias) * chosen.pair.w
                cgg = self.pair.at("cgg_w", **bias) * chosen.pair.w
                source = _source_conductance(st)

                def drain_gain(**gate):
                    d_in, d_ref = self._pair_response(st, **gate)
                    into = np.zeros(len(index))
                    into[index[node_in]] -= d_in
                    into[index[node_ref]] -= d_ref
                    return float((z @ into)[index[node_ref]])

                # the tap's own step, bootstrapped by the common source, Miller on the drain
                load += (cgs * (1 - st.gm_ref / source) + cgd * (1 - drain_gain(gate_ref=1.0))
                         + (cgg - cgs - cgd))
                # VIN moves the common source and the drain behind the tap's capacitance; a
                # steered pair whose VIN device conducts kicks its tap as hard as the active one
                feed += cgs * st.gm_in / source + cgd * drain_gain(gate_in=1.0)
        return load, feed

    def ladder_network(self, pairs, z, index, volts, parasitics):
        """The ladder between its held ends, every used tap loaded and fed by its devices."""
        chosen = self.design
        net = Network()
        ends = [(None, -2 * chosen.extension), (None, 0), (None, 2 * chosen.segments)]
        ends += [(circuit.tap_net(t).lower(), self.tap_units[t]) for t in chosen.used_taps]
        ends.sort(key=lambda item: item[1])
        for name, _ in ends:
            net.node(name)
        for (low, low_units), (high, high_units) in zip(ends, ends[1:]):
            units = high_units - low_units
            if low is None and high is None:
                continue
            net.string(f"ladder_{low}_{high}", low, high, units * self.unit, units * self.unit_cap,
                       segments=min(units, SEGMENTS))
        feeds = {}
        for tap in chosen.used_taps:
            name = circuit.tap_net(tap).lower()
            load, feed = self.tap_coupling(tap, pairs, z, index, volts)
            net.capacitor(name, None, load + parasitics.get("wiring", {}).get(name, 0.0)
                          + self.decoupling)
            feeds[name] = feed
        return net, feeds

    def tap_voltages(self, ladder, feeds, frequency):
        """Tap voltages per volt of VIN at a frequency."""
        omega = 2 * math.pi * frequency
        current = np.zeros(len(ladder.nodes), dtype=complex)
        for name, feed in feeds.items():
            current[ladder.nodes[name]] = 1j * omega * feed
        moved = np.linalg.solve(ladder.matrix(frequency), current)
        return {name: moved[index] for name, index in ladder.nodes.items() if name in feeds}

    def _bandwidth(self, output, fold, x, volts, pairs, index, z, slope, parasitics):
        chosen = self.design
        parasitics = parasitics or {}
        drains = self.drain_conductance(volts, pairs, self.solve(x)[2])
        lumped = {node: sum(self.node_capacitance(node, volts, pairs, parasitics).values())
                  for node in ("ap", "an", "ip", "in", "bp", "bn")}
        net = self.network(drains, lumped, parasitics.get("coupling", {}))
        found = {}

        def zdiff(out, frequency):
            p, n = net.nodes[f"{out}p"], net.nodes[f"{out}n"]
            zf = net.columns(frequency, (p, n))
            return zf[p, 0] - zf[p, 1] - zf[n, 0] + zf[n, 1]

        for out in "aib":
            resistance = zdiff(out, 1e4).real / 2
            pole = _corner_frequency(lambda f_, out=out: abs(zdiff(out, f_)), low=1e4)
            found[f"r_{out}_kohm"] = resistance / 1e3
            found[f"f_{out}_mhz"] = pole / 1e6
            found[f"c_{out}_ff"] = 1e15 / (2 * math.pi * resistance * pole)
            for term, value in self.node_capacitance(f"{out}p", volts, pairs, parasitics).items():
                found[f"c_{out}_{term}_ff"] = value * 1e15

        # the ladder: the crossing's taps, and every tap as VIN drives it
        ladder, feeds = self.ladder_network(pairs, z, index, volts, parasitics)
        for folder in "ab":
            tap = (chosen.taps_a if folder == "a" else chosen.taps_b)[fold - 1]
            name = circuit.tap_net(tap).lower()
            node = ladder.nodes[name]
            resistance = ladder.columns(1e4, (node,))[node, 0].real
            pole = _corner_frequency(lambda f_, node=node: abs(ladder.columns(f_, (node,))[node, 0]),
                                     low=1e4)
            moved = self.tap_voltages(ladder, feeds, FREQUENCY)[name]
            found[f"r_tap{tap}_kohm"] = resistance / 1e3
            found[f"f_tap{tap}_mhz"] = pole / 1e6
            found[f"c_tap{tap}_ff"] = 1e15 / (2 * math.pi * resistance * pole)
            found[f"h_tap{tap}_30"] = abs(moved)
            found[f"drive_tap{tap}_30"] = abs(1 - moved)

        # the crossing's output: every pair's signal current, its reference tap moved by the
        # ladder network, into the node network with its capacitance
        def response(frequency):
            p, n = net.nodes[f"{output}p"], net.nodes[f"{output}n"]
            zf = net.columns(frequency, (p, n))
            sense = zf[:, 0] - zf[:, 1]
            moved = self.tap_voltages(ladder, feeds, frequency)
            total = 0.0
            for folder in "ab":
                for _, tap, node_in, node_ref, st in pairs[folder]:
                    d_in, d_ref = self._pair_response(
                        st, gate_in=1.0, gate_ref=moved[circuit.tap_net(tap).lower()])
                    total -= sense[net.nodes[node_in]] * d_in + sense[net.nodes[node_ref]] * d_ref
            return abs(total)

        found["bw_mhz"] = _corner_frequency(response, low=1e4) / 1e6
        node = "a" if output == "i" else output
        found["gbw_mhz"] = abs(slope) * found[f"f_{node}_mhz"]
        if output == "i":
            tau_direct = 1 / (2 * math.pi * found["f_a_mhz"] * 1e6)
            tau_ring = 1 / (2 * math.pi * found["f_i_mhz"] * 1e6)
            found["bw_sum_mhz"] = relation("interpolated_bandwidth", tau_direct, tau_ring) / 1e6
        return found

    # SUPPLY
    def supply(self, vin):
        """Current from VDD and REFHI (A) at an input voltage."""
        _, pairs, _ = self.solve(vin)
        tails = sum(st.i_tail for folder in "ab" for *_, st in pairs[folder])
        return tails + self.i_cell + self.ladder_current

    def supply_peak(self, points=33):
        start, stop = benches.sweep(self.design)
        shift = self.slice_pos * self.design.tap_step
        best = 0.0
        for vin in np.linspace(start + shift, stop + shift, points):
            best = max(best, self.supply(vin))
        return best

    def systematic(self, output, fold, slope):
        """Named parts of the crossing error (mV), from the node currents at the ideal input.

        The residual is the current that steered pairs leave on their off side, the steered
        tails and the dummy's tail count by how far their current is from the active pair's.
        """
        volts, pairs, bleed, index, z = self.small_signal(self.ideal(output, fold))
        p, n = index[f"{output}p"], index[f"{output}n"]
        sense = z[p] - z[n]
        parts = {"residual": {}, "dibl": {}, "dummy": {}}

        def add(part, node, value):
            parts[part][node] = parts[part].get(node, 0.0) + value

        for folder in "ab":
            reference = pairs[folder][fold][4].i_tail
            for k, _, node_in, node_ref, st in pairs[folder]:
                if k == fold:
                    continue
                on, off = (node_in, node_ref) if st.i_in >= st.i_ref else (node_ref, node_in)
                residual = min(st.i_in, st.i_ref)
                add("residual", off, -residual)
                add("residual", on, residual)
                add("dummy" if k == 0 else "dibl", on, -(st.i_tail - reference))
        found = {}
        for part, currents in parts.items():
            change = sum(sense[index[node]] * value for node, value in currents.items())
            found[f"zc_{part}_mv"] = -change / slope * 1000
        return found

    def headroom(self, output="a", fold=1, x=None):
        """VDS and VDSAT (V) of the tail of the crossing's pair, at the crossing."""
        x = self.crossing(output, fold) if x is None else x
        _, pairs, _ = self.solve(x)
        folder = "a" if output == "i" else output
        state = pairs[folder][fold][4]
        vdsat = self.tail.at("vdsat", vgs=self.v_nbias, vds=max(state.vs, 0.0), vsb=0.0,
                             l=self.design.tail.l)
        return state.vs, vdsat

    def top_headroom(self, output="a", x=None):
        """Least VDS and its VDSAT (V) over the two devices of the top pair, at its crossing."""
        x = self.crossing(output, 4) if x is None else x
        volts, pairs, _ = self.solve(x)
        _, tap, node_in, node_ref, state = pairs["a" if output == "i" else output][4]
        found = []
        for node, vg in ((node_in, x), (node_ref, self.tap_voltage[tap])):
            vds = volts[node] - state.vs
            vdsat = self.pair.at("vdsat", vgs=max(vg - state.vs, 0.0), vds=max(vds, 0.01),
                                 vsb=state.vs, l=self.design.pair.l)
            found.append((vds, vdsat))
        return least_margin(found)


def _conductance(table, quantity, bias, current, width):
    """gm, gmbs or gds (S) of a device: its ratio to the drain current where the table holds
    one, which interpolates closely, and the conductance per width below the first VDS step."""
    if bias["vds"] >= table.vds[1] and current > 0:
        return table.at(f"{quantity}_id", **bias) * current
    return table.at(f"{quantity}_w", **bias) * width


def _source_conductance(st):
    return st.gm_in + st.gmb_in + st.gds_in + st.gm_ref + st.gmb_ref + st.gds_ref + st.g_tail


def group_of(name, fold):
    """The sigma group of a device or string, named as the decomposition names it."""
    group = decompose.slice_group(name, fold)
    if group is None:
        raise BudgetError(f"no sigma group for {name}")
    return group


def _corner_frequency(response, low=1e3, high=1e10):
    """Frequency (Hz) where a falling response is 3 dB below its value at low."""
    target = response(low) / math.sqrt(2)
    grid = np.logspace(math.log10(low), math.log10(high), 145)  # 24 a decade
    for k in range(1, len(grid)):
        if response(grid[k]) <= target:
            return brentq(lambda x: response(x) - target, grid[k - 1], grid[k], xtol=1.0)
    raise BudgetError("the response does not fall by 3 dB below 10 GHz")


# PARASITICS OF AN EXTRACTED NETLIST
NODE_NETS = {"outa_p": "ap", "outa_n": "an", "outi_p": "ip", "outi_n": "in",
             "outb_p": "bp", "outb_n": "bn"}


def parasitics(path):
    """Wiring capacitance of the output and tap nets, P-N coupling and drain diffusion per node."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    wiring, coupling, diffusion = {}, {}, {}
    devices = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise BudgetError(f"{path}: unparsed capacitor line {line!r}")
            a, b_, value = words[1].lower(), words[2].lower(), _spice_number(words[3], path)
            pair = {NODE_NETS.get(a), NODE_NETS.get(b_)} - {None}
            if len(pair) == 2 and {n[0] for n in pair} == {next(iter(pair))[0]}:
                coupling[next(iter(pair))[0]] = coupling.get(next(iter(pair))[0], 0.0) + value
                continue
            for net in (a, b_):
                key = NODE_NETS.get(net, net if re.fullmatch(r"tm?\d+", net) else None)
                if key:
                    wiring[key] = wiring.get(key, 0.0) + value
        elif kind == "X" and len(words) >= 6 and "fet" in words[5]:
            devices += 1
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            node = NODE_NETS.get(words[1].lower())
            if node is None:
                continue
            try:
                width, area, perimeter = (_spice_number(params[key], path) for key in ("w", "ad", "pd"))
            except KeyError:
                raise BudgetError(f"{path}: no w, ad or pd on {words[0]}") from None
            diffusion.setdefault(node, []).append((words[5], width, area, perimeter))
    if not devices:
        raise BudgetError(f"{path}: no MOS devices, not an extracted netlist of the slice")
    return {"wiring": wiring, "coupling": coupling, "diffusion": diffusion}


def _spice_number(word, path):
    try:
        return decompose.number(word, path)
    except decompose.DecomposeError as error:
        raise BudgetError(f"{error}, not a number") from None




# EVALUATION
CROSSINGS = tuple(f"{output}{fold}" for output in "aib" for fold in range(1, 5))


def evaluate(chosen, tables, corner_names, slice_positions, crossings=CROSSINGS,
             extracted=None, limits=LIMITS, headroom=True):
    """Budget terms as {corner: {slice_pos: {crossing: {term: value}}}}, plus the supply peak."""
    known = corners(limits)
    extra = parasitics(extracted) if extracted else None
    found = {}
    for name in corner_names:
        if name not in known:
            raise BudgetError(f"no corner {name} in {limits}")
        for position in slice_positions:
            model = Slice(chosen, tables, known[name], position)
            entry = found.setdefault(name, {}).setdefault(str(position), {})
            for crossing in crossings:
                output, fold = crossing[0], int(crossing[1:])
                terms = model.terms(output, fold, extra)
                vds, vdsat = model.headroom("a" if output == "i" else output, fold, terms["x_v"])
                folder = "XFB" if output == "b" else "XFA"
                terms[f"vds_{folder}/MT{fold}_v"] = vds
                terms[f"vdsat_{folder}/MT{fold}_v"] = vdsat
                entry[crossing] = terms
            entry["supply_peak_ua"] = model.supply_peak() * 1e6
            if headroom:
                vds, vdsat = model.headroom("a", 1)
                entry["tail1_vds_v"], entry["tail1_vdsat_v"] = vds, vdsat
                vds, vdsat = model.top_headroom("a")
                entry["top_vds_v"], entry["top_vdsat_v"] = vds, vdsat
    return found


def least_margin(devices):
    """(VDS, VDSAT) of the device with the least VDS - VDSAT."""
    if not devices:
        raise BudgetError("no devices to take a headroom from")
    return min(devices, key=lambda item: item[0] - item[1])


def worst_supply(found):
    """(corner, slice_pos, uA) of the largest supply peak over every corner and position."""
    peaks = {(corner, position): values["supply_peak_ua"]
             for corner, positions in found.items() for position, values in positions.items()}
    (corner, position), value = worst(peaks)
    return corner, position, value


# AGREEMENT WITH THE DECOMPOSITION
TOLERANCE = 0.25
ZERO_BAND = 0.25           # mV, a quarter of the error row's limit, for a figure near zero by design
HELD = {"corners": ("tt", "ss_hot"), "slice_pos": ("0",), "crossings": ("a2", "a3", "i2", "i3")}


def held_terms(crossing, chosen):
    fold = int(crossing[1:])
    taps = [chosen.taps_a[fold - 1], chosen.taps_b[fold - 1]]
    names = ["slope", "zc_mv", "sigma"] + list(GROUPS)
    for out in "aib":
        names += [f"r_{out}_kohm", f"c_{out}_ff", f"f_{out}_mhz"]
    for tap in taps:
        names += [f"r_tap{tap}_kohm", f"c_tap{tap}_ff", f"f_tap{tap}_mhz", f"drive_tap{tap}_30"]
    names += ["bw_mhz", "idd_ua"]
    return names


def agree(predicted, measured, tolerance=TOLERANCE):
    """True when a prediction is within tolerance of the measurement, both signed."""
    if measured == 0:
        return predicted == 0
    return abs(predicted - measured) <= tolerance * abs(measured)


def compare(predicted, measured, chosen, held=HELD):
    """Rows (corner, slice_pos, crossing, term, predicted, measured, held) for every held term.

    A term missing on either side is an error, never a pass.
    """
    rows = []
    for corner in held["corners"]:
        for position in held["slice_pos"]:
            for crossing in held["crossings"]:
                try:
                    ours = predicted[corner][position][crossing]
                    theirs = measured[corner][position][crossing]
                except KeyError as error:
                    raise BudgetError(f"no terms for {corner} slice_pos {position} {crossing} "
                                      f"({error.args[0]} missing)") from None
                for term in held_terms(crossing, chosen):
                    if term not in ours:
                        raise BudgetError(f"the budget has no {term} at {corner} {crossing}")
                    if term not in theirs:
                        raise BudgetError(f"the decomposition has no {term} at {corner} {crossing}")
                    p, m = float(ours[term]), float(theirs[term])
                    if not (math.isfinite(p) and math.isfinite(m)):
                        raise BudgetError(f"{term} at {corner} {crossing} is not finite")
                    if term == "zc_mv":
                        ok = abs(p - m) <= ZERO_BAND
                    else:
                        ok = agree(p, m)
                    rows.append((corner, position, crossing, term, p, m, ok))
    return rows


# COMMAND
def measured(path):
    """{corner: {slice_pos: {crossing: terms}}} of a decomposition JSON file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not a decomposition ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list):
        raise BudgetError(f"{path}: no runs, not a decomposition")
    found = {}
    for run in data["runs"]:
        try:
            found.setdefault(run["corner"], {})[str(run["slice_pos"])] = run["crossings"]
        except (KeyError, TypeError):
            raise BudgetError(f"{path}: a run without corner, slice_pos or crossings") from None
    return found, data


def _print_terms(found):
    for corner, positions in found.items():
        for position, crossings in positions.items():
            for crossing, terms in crossings.items():
                if not isinstance(terms, dict):
                    print(f"{corner} sp{position} {crossing} {terms:.6g}")
                    continue
                for term, value in terms.items():
                    if term == "shifts":
                        for name, shift in value.items():
                            print(f"{corner} sp{position} {crossing} shift:{name} {shift:.6g}")
                    else:
                        print(f"{corner} sp{position} {crossing} {term} {value:.6g}")


def agreement_table(rows, title, source):
    """reStructuredText list table of the agreement rows."""
    lines = [f".. Generated by {source}; do not edit.", "",
             f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - corner", "     - crossing", "     - term", "     - budget", "     - decomposition",
             "     - budget / decomposition", "     - held"]
    for corner, position, crossing, term, predicted, measured_value, ok in rows:
        ratio = f"{predicted / measured_value:.3f}" if measured_value else "-"
        if term == "zc_mv":
            ratio = f"{predicted - measured_value:+.3f} mV"
        lines += [f"   * - {corner}", f"     - {crossing}", f"     - {term}", f"     - {predicted:.4g}",
                  f"     - {measured_value:.4g}", f"     - {ratio}", f"     - {'yes' if ok else 'MISS'}"]
    return "\n".join(lines) + "\n"


def command(args):
    from gerfold import area, design, tables

    chosen = design.load(args.design)
    try:
        held = tables.load(args.tables)
    except tables.TableError as error:
        raise BudgetError(str(error)) from None
    extracted = None if args.no_extracted else args.extracted
    if extracted and not os.path.exists(extracted):
        if args.extracted != EXTRACTED:
            raise BudgetError(f"{extracted}: no such extracted netlist")
        extracted = None
    try:
        found = evaluate(chosen, held, args.corners, args.slice_pos, tuple(args.crossings), extracted)
    except tables.TableError as error:
        raise BudgetError(str(error)) from None
    _print_terms(found)
    corner, position, value = worst_supply(found)
    print(f"supply peak {value:.1f} uA, worst at {corner} slice_pos {position}")
    size = area.area(chosen)
    print(f"area {size.width:.2f} x {size.height:.2f} um, {size.area:.0f} um2")
    print(f"parasitics: {extracted or 'none (schematic)'}")

    if args.against:
        decomposition, data = measured(args.against)
        rows = compare(found, decomposition, chosen)
        misses = [row for row in rows if not row[6]]
        for corner, position, crossing, term, predicted, measured_value, ok in rows:
            print(f"agree {corner} sp{position} {crossing} {term} budget {predicted:.4g} "
                  f"decomposition {measured_value:.4g} {'held' if ok else 'MISS'}")
        print(f"{len(rows) - len(misses)} of {len(rows)} terms inside "
              f"{TOLERANCE * 100:g} % (zc_mv within {ZERO_BAND} mV), against {args.against} "
              f"of {data.get('netlist', '?')}")
        if args.rst:
            title = f"budget against the decomposition of {os.path.basename(data.get('netlist', '?'))}"
            source = "python3 -m gerfold " + " ".join(args.argv)
            with open(args.rst, "w") as handle:
                handle.write(agreement_table(rows, title, source))
            print(f"wrote {args.rst}")
    return 0
