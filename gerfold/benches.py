"""ngspice testbenches of the slice, written as plain decks for signoff."""

import math
import os

from gerfold.circuit import BIAS_PORTS, TOP_PORTS, tap_net

OUTPUTS = {"a": ("OUTA_P", "OUTA_N"), "i": ("OUTI_P", "OUTI_N"), "b": ("OUTB_P", "OUTB_N")}
LOAD = "50f"             # each output pin to VSS
STEP = 6.25e-3           # V, input sweep step, a quarter of the tap step
WINDOW = 0.1             # V, half a fold each side of the ideal crossing
MARGIN = 6.25e-3         # V, sweep beyond the outermost windows


def crossings(chosen):
    """(name, output, ideal input) of the twelve crossings, relative to the shifted REFLO."""
    found = []
    for fold in range(4):
        a = chosen.tap_voltage(chosen.taps_a[fold])
        b = chosen.tap_voltage(chosen.taps_b[fold])
        found.append((f"a{fold + 1}", "a", a))
        found.append((f"i{fold + 1}", "i", (a + b) / 2))
        found.append((f"b{fold + 1}", "b", b))
    return sorted(found, key=lambda item: item[0])


def sweep(chosen):
    """Start and stop of the input sweep, on a grid that holds the edge of every search window.

    ngspice's meas only looks at sweep points inside from and to, so a window edge between two
    points would narrow the search by up to one step.
    """
    ideals = [ideal for _, _, ideal in crossings(chosen)]
    start = min(ideals) - WINDOW - MARGIN
    for ideal in ideals:
        for edge in (ideal - WINDOW, ideal + WINDOW):
            steps = (edge - start) / STEP
            if abs(steps - round(steps)) > 1e-6:
                raise ValueError(f"the search window edge at {edge:.6g} V is off the "
                                 f"{STEP * 1000:g} mV sweep grid")
    count = math.ceil((max(ideals) + WINDOW + MARGIN - start) / STEP - 1e-6)
    return start, start + count * STEP


def _volts(value):
    return f"{value:.6g}"


def _circuit(chosen, ac=False, shifted=True, reltol="1e-4"):
    """Sources, loads and the cell; every reference follows slice_pos, which signoff sets."""
    shift = f"{{slice_pos*{_volts(chosen.tap_step)}}}" if shifted else "0"
    refhi = chosen.reflo + chosen.width
    lines = [
        f"XDUT {' '.join(TOP_PORTS)} {chosen.cell}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VSHIFT SHIFT 0 {shift}",
        f"VREFHI REFHI SHIFT {_volts(refhi)}",
        f"VREFLO REFLO SHIFT {_volts(chosen.reflo)}",
        f"VREFBOT REFBOT SHIFT {_volts(chosen.refbot)}",
        f"VVIN VIN SHIFT dc {_volts(chosen.reflo)}" + (" ac 1" if ac else ""),
        f"IBIAS VDD IBIAS {chosen.ibias:.6g}",
    ]
    for pins in OUTPUTS.values():
        for pin in pins:
            lines.append(f"CL{pin} {pin} VSS {LOAD}")

    # KLU factors the extracted netlist's matrix about 1.6 times faster than SPARSE.
    lines.append(f".options klu reltol={reltol}")
    return lines


def _seed(pin):
    return f"seed_{pin.lower().replace('.', '_')}"


# signoff's HSPICE mode solves every dc sweep point from a cold start, and without a starting
# guess most points above about 1.28 V fall back to gmin stepping. The node sets hold each
# output at its common mode, which _seeding solves at the run's own corner and sample from a
# first guess at the supply, where the loads pull them. A cold start then lands anywhere inside
# reltol, tens of microvolts on a crossing at 1e-4, so the seeded decks converge to 1e-6.
SEEDED_RELTOL = "1e-6"
# The bias cell's nodes are seeded too. Without its two outputs every sweep point of the
# extracted slice went through gmin stepping, 39 s a run against 4 s (tt, slice_pos 0), and
# without its inner nodes a mismatch sample at slice_pos 6 still could, 36 s against 3 s.
# Inner nets are named as in the schematic; signoff renames them on the extracted netlist.
BIAS_SEEDS = {"nbias": 0.7, "pbias": 0.35, "xbias.pd": 0.35, "xbias.x": 0.7, "xbias.tail": 0.3,
              "xbias.mir": 0.6}   # V, first guesses, solved again by _seeding


def _bias_node(net):
    return f"xdut.{net}"


def _bias_seeds(instances=None):
    """[(node, seed, first guess)] of the bias cell's nodes, in the slice or in each instance."""
    if instances is None:
        return [(_bias_node(net), _seed(net), value) for net, value in BIAS_SEEDS.items()]
    return [(f"{instance}.{net}", _seed(f"{instance}.{net}"), value)
            for instance in instances for net, value in BIAS_SEEDS.items()]


def _node_sets(chosen, pairs=None, bias=None):
    pairs = list(OUTPUTS.values()) if pairs is None else pairs
    bias = _bias_seeds() if bias is None else bias
    pins = [pin for pair in pairs for pin in pair]
    values = [f"{_seed(pin)}={_volts(chosen.vdd)}" for pin in pins]
    values += [f"{seed}={_volts(value)}" for _, seed, value in bias]
    sets = [f"v({pin})={{{_seed(pin)}}}" for pin in pins]
    sets += [f"v({node})={{{seed}}}" for node, seed, _ in bias]
    return [f".param {' '.join(values)}", f".nodeset {' '.join(sets)}"]


def _seeding(pairs=None, bias=None):
    """Control lines that solve the operating point and give each output pair's common mode and
    the bias cell's outputs back to the node sets before the sweep."""
    pairs = list(OUTPUTS.values()) if pairs is None else pairs
    bias = _bias_seeds() if bias is None else bias
    lines = ["op"]
    for p, n in pairs:
        lines.append(f"let common = (v({p}) + v({n})) / 2")
        lines += [f"alterparam {_seed(pin)} = $&common" for pin in (p, n)]
    for node, seed, _ in bias:
        lines.append(f"let level = v({node})")
        lines.append(f"alterparam {seed} = $&level")
    lines.append("reset")
    return lines


def _search(chosen, names=None):
    """Control lines that find each crossing (or those named) on the dc plot, or fall back to its
    ideal position."""
    lines = []
    for output, (p, n) in OUTPUTS.items():
        lines.append(f"let diff_{output} = v({p}) - v({n})")
        lines.append(f"let gain_{output} = deriv(diff_{output})")
    for name, output, ideal in crossings(chosen):
        if names is not None and name not in names:
            continue
        low, high = ideal - WINDOW, ideal + WINDOW
        lines += [
            "",
            f"* {name}: ideal {ideal:.4f} V",
            f"let x_{name} = -1",
            f"meas dc x_{name} when diff_{output}=0 from={_volts(low)} to={_volts(high)}",
            f"let found_{name} = x_{name} gt 0",
            f"if found_{name}",
            f"  let zc_{name}_mv = (x_{name} - {_volts(ideal)}) * 1000",
            f"  print zc_{name}_mv",
            "else",
            f"  echo \"{name}: no crossing within {WINDOW * 1000:g} mV\"",
            f"  let x_{name} = {_volts(ideal)}",
            "end",
            f"set at_{name} = \"$&x_{name}\"",
        ]
    return lines


def crossing(chosen):
    start, stop = sweep(chosen)
    lines = [f"{chosen.cell} crossing bench"]
    lines += _circuit(chosen, reltol=SEEDED_RELTOL) + _node_sets(chosen)
    lines += ["", ".control", "set num_threads=1", "set dpolydegree=4"]
    lines += _seeding()
    lines.append(f"dc VVIN {_volts(start)} {_volts(stop)} {_volts(STEP)}")
    lines += _search(chosen)
    lines.append("")
    for name, output, _ in crossings(chosen):
        lines += [
            f"meas dc slope_{name}_signed find gain_{output} at=$at_{name}",
            f"let slope_{name} = abs(slope_{name}_signed)",
            f"print slope_{name}",
        ]
    lines += [
        "",
        "* supply current over the sweep, VDD (with IBIAS) and REFHI",
        "let supply = -i(VDD) - i(VREFHI)",
        "let idd_ua = vecmax(supply) * 1e6",
        "print idd_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bandwidth(chosen):
    start, stop = sweep(chosen)
    lines = [f"{chosen.cell} bandwidth bench"]
    lines += _circuit(chosen, ac=True, reltol=SEEDED_RELTOL) + _node_sets(chosen)
    lines += ["", ".control", "set num_threads=1", "set dpolydegree=4"]
    lines += _seeding()
    lines.append(f"dc VVIN {_volts(start)} {_volts(stop)} {_volts(STEP)}")
    lines += _search(chosen)
    for name, output, _ in crossings(chosen):
        p, n = OUTPUTS[output]
        lines += [
            "",
            f"alter VVIN dc = $at_{name}",
            "ac dec 20 100k 10g",
            f"let mag = db(v({p}) - v({n}))",
            "let corner = mag[0] - 3",
            f"meas ac bw_{name} when mag=$&corner fall=1",
            f"let bw_{name}_mhz = bw_{name} / 1e6",
            f"print bw_{name}_mhz",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder(chosen):
    """Tap voltages of the ladder inside the slice against their ideal values."""
    lines = [f"{chosen.cell} ladder bench"]
    lines += _circuit(chosen, shifted=False)
    lines += ["", ".control", "set num_threads=1", "op"]
    for tap in chosen.used_taps:
        net = tap_net(tap).lower()
        ideal = f"({_volts(chosen.tap_voltage(tap))} + v(shift))"
        lines += [f"let tap_{net}_mv = (v(xdut.{net}) - {ideal}) * 1000",
                  f"print tap_{net}_mv"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


RAMP = 10e-6               # s, each supply or reference ramp of the start-up bench
SETTLED = 0.01             # of the final supply current
START_STOP = 60e-6         # s


def startup(chosen):
    """VDD ramps from 0 in 10 us; the references rise with it (order 0) or after it (order 1).

    The figure is the time from the end of the last ramp after which the supply current stays
    within 1 % of its value at the end of the run.
    """
    lines = [f"{chosen.cell} start-up bench"]
    ramp = f"{RAMP:g}"
    late = "{order*" + ramp + "}"
    done = "{order*" + ramp + "+" + ramp + "}"
    shift = f"{{slice_pos*{_volts(chosen.tap_step)}}}"
    refhi = chosen.reflo + chosen.width
    vin = chosen.tap_voltage(chosen.taps_a[1])
    lines += [
        f"XDUT {' '.join(TOP_PORTS)} {chosen.cell}",
        f"VDD VDD 0 pwl(0 0 {ramp} {{vdd}})",
        "VSS VSS 0 0",
        f"VSHIFT SHIFT 0 {shift}",
    ]
    for name, net, value in (("VREFHI", "REFHI", refhi), ("VREFLO", "REFLO", chosen.reflo),
                             ("VREFBOT", "REFBOT", chosen.refbot), ("VVIN", "VIN", vin)):
        lines.append(f"{name} {net} SHIFT pwl(0 0 {late} 0 {done} {_volts(value)})")
    lines.append(f"IBIAS VDD IBIAS {chosen.ibias:.6g}")
    for pins in OUTPUTS.values():
        for pin in pins:
            lines.append(f"CL{pin} {pin} VSS {LOAD}")
    # the end of the last ramp, as a node the control block can read
    lines.append(f"VEND END 0 {done}")
    lines += [
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"tran 20n {START_STOP:g}",
        "let supply = -i(VDD) - i(VREFHI)",
        f"meas tran final avg supply from={START_STOP - 5e-6:g} to={START_STOP:g}",
        "let off = abs(supply / final - 1)",
        f"meas tran settled when off={SETTLED:g} cross=last",
        "let bias_settle_us = (settled - v(end)[0]) * 1e6",
        "let startup_idd_ua = final * 1e6",
        "print bias_settle_us",
        "print startup_idd_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BIAS_LOAD_DRAIN = 0.3      # V on the drains of the bench's tail copies


def bias_loop(chosen):
    """Loop gain of the bias cell alone, broken between AMP and NBIAS.

    AMP carries copies of every gate that NBIAS drives in the slice (ten tails, MNS and MNSINK),
    and an inductor closes the loop for the operating point only.
    """
    lines = ["bias loop bench",
             f"XDUT {' '.join(BIAS_PORTS)} bias",
             "VDD VDD 0 {vdd}",
             "VSS VSS 0 0",
             f"VSHIFT SHIFT 0 {{slice_pos*{_volts(chosen.tap_step)}}}",
             f"VREFLO REFLO SHIFT {_volts(chosen.reflo)}",
             f"VREFBOT REFBOT SHIFT {_volts(chosen.refbot)}",
             f"IBIAS VDD IBIAS {chosen.ibias:.6g}",
             "LBREAK AMP NBIAS 1e9",
             "CPROBE NBIAS PROBE 1",
             "VPROBE PROBE 0 dc 0 ac 1",
             f"VDRAIN DRAIN 0 {_volts(BIAS_LOAD_DRAIN)}"]
    tail, sink = chosen.tail, chosen.nsink
    for k in range(10):
        lines.append(f"XLT{k} DRAIN AMP VSS VSS {tail.model} L={tail.l:g} W={tail.w:g} nf={tail.nf}")
    for k in range(2):
        lines.append(f"XLS{k} DRAIN AMP VSS VSS {sink.model} L={sink.l:g} W={sink.w:g} nf={sink.nf}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let bias_track_mv = (v(xdut.x) - v(reflo)) * 1000",
        "print bias_track_mv",
        "ac dec 50 1 1g",
        "let loop = -v(amp) / v(nbias)",
        "let loop_db = db(loop)",
        "let loop_deg = cph(loop) * 180 / pi",
        "meas ac unity when loop_db=0 fall=1",
        "meas ac unity_deg find loop_deg at=unity",
        "let bias_pm_deg = 180 + unity_deg",
        "let bias_loop_db = loop_db[0]",
        "let bias_unity_khz = unity / 1e3",
        "print bias_pm_deg",
        "print bias_loop_db",
        "print bias_unity_khz",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# CONVERTER
SLICES = 7                 # slice_pos 0 to 6 hold folders 0 to 7 and interpolators 0 to 6


def levels(chosen):
    """Fine levels of the converter, LSB apart from REFLO: 64 crossings, one per level."""
    return 2 * chosen.segments


def converter_outputs(chosen):
    """{output: (p, n, [levels])}: folder k (F) and interpolator k (I) of the eight folders.

    Folder k crosses at its taps k + 8 j, on the odd levels, and interpolator k halfway to the
    next folder's taps. Interpolator 7 closes the ring on folder 0 with its sides crossed, one fold
    up, so its lowest crossing is REFLO itself."""
    fold = chosen.taps_a[1] - chosen.taps_a[0]
    folders = chosen.segments // len(chosen.taps_a)
    outputs = {}
    for k in range(folders):
        outputs[f"f{k}"] = (f"F{k}P", f"F{k}N", [2 * (k + fold * j) + 1 for j in range(4)])
    for k in range(folders - 1):
        outputs[f"i{k}"] = (f"I{k}P", f"I{k}N", [2 * (k + fold * j) + 2 for j in range(4)])
    outputs[f"i{folders - 1}"] = (f"I{folders - 1}P", f"I{folders - 1}N",
                                  [2 * fold * j for j in range(4)])
    return outputs


def _half_chain(design):
    """Half an interpolator chain of the slice's own resistor units, as a subcircuit."""
    units = design.interpolator_units
    nets = ["P"] + [f"N{k}" for k in range(1, units)] + ["M"]
    lines = [".subckt half_chain P M VSS"]
    lines += [f"XR{k} {nets[k]} {nets[k + 1]} VSS {design.unit_model} L={_volts(design.unit_l)}"
              for k in range(units)]
    return lines + [".ends"]


def _side_nodes(k):
    """(A, B) output names of slice k in the converter: B of the top slice is folder 7 itself."""
    upper = "F7" if k == SLICES - 1 else f"B{k}"
    return f"F{k}", upper


def _neighbours(k):
    """Lines that give slice k's two direct outputs the converter's neighbours.

    Inside the slice a closing chain of 2 R_int runs from each side of A to the other side of B,
    imitating the neighbour that A has below and B above. At each end of those chains a second
    chain of 2 R_int runs to a grounded source at 2 V(L) - V(far end), where L is the real
    neighbour's interpolated node: the two chains together then carry (V - V(L)) / R_int, which
    is what the chain R_int to L carries in the converter. The real neighbours are I(k-1) below A
    and I(k+1) above B, each on the same side. Folder 0 below and folder 7 above have interpolator
    7, drawn as resistors between them, so there the source is 2 V - V(far end) and the two chains
    carry nothing.
    """
    a, b = _side_nodes(k)
    ends = []
    for side, other in (("P", "N"), ("N", "P")):
        below = f"I{k - 1}{side}" if k > 0 else None
        above = f"I{k + 1}{side}" if k < SLICES - 1 else None
        ends.append((f"{a}{side}", f"{b}{other}", below, f"KA{k}{side}"))
        ends.append((f"{b}{side}", f"{a}{other}", above, f"KB{k}{side}"))
    lines = []
    for node, far, neighbour, held in ends:
        level = f"2*V({neighbour})" if neighbour else f"2*V({node})"
        lines += [f"E{held} {held} 0 value={{{level}-V({far})}}",
                  f"X{held}A {node} {held}_M VSS half_chain",
                  f"X{held}B {held}_M {held} VSS half_chain"]
    return lines


def converter(chosen):
    """The fine path of the converter from the slice at slice_pos 0 to 6, one input sweep.

    Slice k gives folder k (A), interpolator k and a copy of folder k + 1 (B); at slice_pos 6, B
    is folder 7. Interpolator 7 is drawn here from the slice's own resistor units, from folder 7
    to folder 0 with the sides crossed. Every direct output sees the converter's neighbours in
    place of the slice's closing chains (_neighbours), so each interpolated output lies between
    two nodes that are loaded as in the ring. Each output is read by an ideal comparator (its
    zero), and the coarse path is ideal: every crossing is searched only within half a fold of
    its own level.
    """
    lsb = chosen.width / levels(chosen)
    last = SLICES - 1
    lines = [f"{chosen.cell} converter bench", "VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VVIN VIN 0 dc {_volts(chosen.reflo)}"]

    # SLICES
    refhi = chosen.reflo + chosen.width
    for k in range(SLICES):
        shift = k * chosen.tap_step
        a, b = _side_nodes(k)
        upper = (f"{b}P", f"{b}N")
        lines += [
            f"XS{k} VDD VSS VIN REFLO{k} REFHI{k} REFBOT{k} IBIAS{k} {a}P {a}N I{k}P I{k}N "
            f"{upper[0]} {upper[1]} {chosen.cell}",
            f"VREFHI{k} REFHI{k} 0 {_volts(refhi + shift)}",
            f"VREFLO{k} REFLO{k} 0 {_volts(chosen.reflo + shift)}",
            f"VREFBOT{k} REFBOT{k} 0 {_volts(chosen.refbot + shift)}",
            f"IBIAS{k} VDD IBIAS{k} {chosen.ibias:.6g}",
        ]
        for pin in (f"{a}P", f"{a}N", f"I{k}P", f"I{k}N") + upper:
            lines.append(f"CL{pin} {pin} VSS {LOAD}")

    # CLOSING INTERPOLATOR
    lines += _half_chain(chosen)
    lines += ["XRP7 F7P I7P VSS half_chain", "XRP0 I7P F0N VSS half_chain",
              "XRN7 F7N I7N VSS half_chain", "XRN0 I7N F0P VSS half_chain",
              f"CLI7P I7P VSS {LOAD}", f"CLI7N I7N VSS {LOAD}"]

    # REAL NEIGHBOURS IN PLACE OF THE SLICES' CLOSING CHAINS
    for k in range(SLICES):
        lines += _neighbours(k)
    lines.append(f".options klu reltol={SEEDED_RELTOL}")

    # seeds of every slice's outputs and bias nodes, and of interpolator 7
    outputs = converter_outputs(chosen)
    pairs = sorted({(p, n) for p, n, _ in outputs.values()}
                   | {(f"B{k}P", f"B{k}N") for k in range(last)})
    bias = _bias_seeds([f"xs{k}" for k in range(SLICES)])
    lines += _node_sets(chosen, pairs, bias)
    lines += ["", ".control", "set num_threads=1", "set dpolydegree=4"]
    lines += _seeding(pairs, bias)

    start = chosen.reflo - WINDOW - MARGIN
    stop = chosen.reflo + (levels(chosen) - 1) * lsb + WINDOW + MARGIN
    count = round((stop - start) / STEP)
    lines.append(f"dc VVIN {_volts(start)} {_volts(start + count * STEP)} {_volts(STEP)}")

    # CROSSINGS
    lines.append(f"let lsb = {_volts(lsb)}")
    lines.append("let missing = 0")
    for output, (p, n, _) in outputs.items():
        lines.append(f"let diff_{output} = v({p}) - v({n})")
    found = {}
    for output, (_, _, marks) in outputs.items():
        for level in marks:
            found[level] = output
    for level in sorted(found):
        ideal = chosen.reflo + level * lsb
        name = f"t_m{level:02d}"
        lines += [
            f"let {name} = -1",
            f"meas dc {name} when diff_{found[level]}=0 from={_volts(ideal - WINDOW)} "
            f"to={_volts(ideal + WINDOW)}",
            f"if {name} gt 0",
            f"  print {name}",
            "else",
            f"  echo \"m{level:02d}: no crossing within {WINDOW * 1000:g} mV\"",
            "  let missing = missing + 1" if level > 0 else "",
            "end",
        ]
    lines = [line for line in lines if line]

    # INL AND DNL
    # Absolute: each transition against REFLO + m LSB, with no end point or gain taken out.
    # Level 0 is REFLO itself, the bottom of the range, and no transition.
    lines += ["if missing eq 0", "  let inl_lsb = 0", "  let dnl_lsb = 0"]
    for level in range(1, levels(chosen)):
        ideal = chosen.reflo + level * lsb
        lines += [f"  let inl_m{level:02d} = (t_m{level:02d} - {_volts(ideal)}) / lsb",
                  f"  print inl_m{level:02d}",
                  f"  let inl_lsb = inl_lsb + (abs(inl_m{level:02d}) - inl_lsb) * "
                  f"(abs(inl_m{level:02d}) gt inl_lsb)"]
    for code in range(1, levels(chosen) - 1):
        lines += [f"  let dnl_c{code:02d} = (t_m{code + 1:02d} - t_m{code:02d}) / lsb - 1",
                  f"  print dnl_c{code:02d}",
                  f"  let dnl_lsb = dnl_lsb + (abs(dnl_c{code:02d}) - dnl_lsb) * "
                  f"(abs(dnl_c{code:02d}) gt dnl_lsb)"]
    lines += ["  print inl_lsb", "  print dnl_lsb", "else",
              "  echo \"no INL or DNL: a transition is missing\"", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def converter_may_fail(chosen):
    return [f"t_m{level:02d}" for level in range(levels(chosen))]


def may_fail(chosen):
    """Measures that a crossing search is allowed to miss."""
    return [f"x_{name}" for name, _, _ in crossings(chosen)]


BENCHES = {"crossing": crossing, "bandwidth": bandwidth, "ladder": ladder, "startup": startup,
           "bias_loop": bias_loop, "converter": converter}


def write(chosen, folder):
    texts = {name: make(chosen) for name, make in BENCHES.items()}
    os.makedirs(folder, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        paths.append(path)
    return paths
