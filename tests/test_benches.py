import math
import re
import shutil
import subprocess
import tomllib

import pytest

from gerfold import benches, design

DESIGN = "tests/cases/first_slice.toml"
LIMITS = "signoff/fold_slice.limits.toml"


@pytest.fixture(scope="module")
def chosen():
    return design.load(DESIGN)


def printed(text):
    return set(re.findall(r"^\s*print (\w+)", text, re.M))


# IDEAL POSITIONS
def test_ideal_crossings_by_hand(chosen):
    ideal = {name: value for name, _, value in benches.crossings(chosen)}
    assert len(ideal) == 12
    # taps at REFLO + (t + 0.5) x 25 mV, I halfway between A and B
    assert ideal["a1"] == pytest.approx(0.6325)
    assert ideal["b1"] == pytest.approx(0.6575)
    assert ideal["i1"] == pytest.approx(0.645)
    assert ideal["a4"] == pytest.approx(1.2325)
    assert ideal["b4"] == pytest.approx(1.2575)


def test_sweep_covers_every_window(chosen):
    start, stop = benches.sweep(chosen)
    for _, _, ideal in benches.crossings(chosen):
        assert start < ideal - benches.WINDOW and ideal + benches.WINDOW < stop


# FIGURES OF THE LOCKED ROWS
def test_every_locked_figure_is_printed(chosen):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    decks = {"crossing": benches.crossing(chosen), "bandwidth": benches.bandwidth(chosen)}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench in decks:
            assert figure in printed(decks[bench]), row["name"]


def test_output_loads(chosen):
    for make in (benches.crossing, benches.bandwidth):
        loads = re.findall(r"^CL\w+ (\w+) VSS 50f$", make(chosen), re.M)
        assert sorted(loads) == sorted(p for pair in benches.OUTPUTS.values() for p in pair)


def test_may_fail_names_every_search(chosen):
    text = benches.crossing(chosen)
    searched = set(re.findall(r"^meas dc (x_\w+) when", text, re.M))
    assert searched == set(benches.may_fail(chosen))


def test_configuration_lists_the_same_searches(chosen):
    with open("signoff/fold_slice.toml", "rb") as handle:
        entries = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    for name in ("crossing", "bandwidth"):
        assert sorted(entries[name]["may_fail"]) == sorted(benches.may_fail(chosen)), name


def test_write_gives_every_deck(chosen, tmp_path):
    paths = benches.write(chosen, str(tmp_path / "benches"))
    assert sorted(p.rsplit("/", 1)[1] for p in paths) == ["bandwidth.sp", "bias_loop.sp", "converter.sp",
                                                         "crossing.sp", "ladder.sp", "startup.sp"]


# STARTING GUESS OF THE SWEEPS
@pytest.mark.parametrize("make", [benches.crossing, benches.bandwidth])
def test_sweep_is_seeded_from_its_own_operating_point(chosen, make):
    text = make(chosen)
    pins = [pin for pair in benches.OUTPUTS.values() for pin in pair]
    bias = ["xdut.nbias", "xdut.pbias", "xdut.xbias.pd", "xdut.xbias.x", "xdut.xbias.tail",
            "xdut.xbias.mir"]
    sets = dict(re.findall(r"v\(([\w.]+)\)=\{(\w+)\}", re.search(r"^\.nodeset (.*)$", text, re.M).group(1)))
    assert sorted(sets) == sorted(pins + bias)
    first = dict(re.findall(r"(\w+)=([\d.]+)", re.search(r"^\.param (seed.*)$", text, re.M).group(1)))
    assert {float(first[sets[pin]]) for pin in pins} == {chosen.vdd}
    assert [float(first[sets[net]]) for net in bias] == [0.7, 0.35, 0.35, 0.7, 0.3, 0.6]
    assert re.search(r"^\.options klu reltol=1e-6$", text, re.M)

    # op, every seed from its own pair's common mode or its own bias node, reset, then the sweep
    control = text[text.index(".control"):].splitlines()
    op, reset, sweep = control.index("op"), control.index("reset"), control.index(
        next(line for line in control if line.startswith("dc VVIN")))
    assert op < reset < sweep
    given = {}
    source = None
    for line in control[op + 1:reset]:
        if line.startswith("let "):
            source = tuple(sorted(re.findall(r"v\(([\w.]+)\)", line)))
            name = re.match(r"let (\w+) =", line).group(1)
        else:
            seed = re.match(rf"alterparam (\w+) = \$&{name}$", line).group(1)
            given[seed] = source
    for pair in benches.OUTPUTS.values():
        for pin in pair:
            assert given[sets[pin]] == tuple(sorted(pair))
    for net in bias:
        assert given[sets[net]] == (net,)


def test_ladder_is_not_seeded(chosen):
    text = benches.ladder(chosen)
    assert ".nodeset" not in text and "alterparam" not in text
    assert re.search(r"^\.options klu reltol=1e-4$", text, re.M)


# SEARCH ON A KNOWN TRANSFER
# A behavioural stand-in for the slice: each output pair crosses once, at a chosen
# input, with a tanh of known slope, so the bench's figures can be worked by hand.
AMPLITUDE = 0.2
SPREAD = 0.05


def stand_in(zeros, series=None, draw=None):
    # the bias cell's inner nodes that the benches seed, each held by a resistor
    lines = [".subckt bias_stand_in VSS"]
    lines += [f"R{net} {net} VSS 1meg" for net in ("pd", "x", "tail", "mir")]
    lines += [".ends",
              ".subckt fold_slice VDD VSS VIN REFLO REFHI REFBOT IBIAS "
              "OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N",
              "XBIAS VSS bias_stand_in"]
    if draw:
        lines.append(f"BDRAW VDD VSS I = {draw}")
    for output, zero in zeros.items():
        p, n = benches.OUTPUTS[output]
        sense = -1 if output == "b" else 1
        source = f"{p}_SOURCE" if series else p
        if series:
            lines.append(f"RS{p} {source} {p} {series}")
        lines.append(f"B{p} {source} VSS V = 0.75 + {sense * AMPLITUDE / 2}"
                     f" * tanh((V(VIN) - V(REFLO) + {design.load(DESIGN).reflo} - {zero}) / {SPREAD})")
        lines.append(f"R{n} {n} VSS 1")
        lines.append(f"I{n} VSS {n} 0.75")
    # the bias nets that the benches seed, held by resistors of their own
    lines += ["RIB IBIAS VSS 1meg", "RHI REFHI VSS 100k", "RNB NBIAS VSS 1meg", "RPB PBIAS VSS 1meg",
              ".ends"]
    return "\n".join(lines)


def run_stand_in(chosen, tmp_path, zeros, bench=benches.crossing, series=None, draw=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = bench(chosen).split("\n", 1)
    text = deck[0] + "\n.param vdd=1.5 slice_pos=0\n" + stand_in(zeros, series, draw) + "\n" + deck[1]
    path = tmp_path / "stand_in.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.M):
        values[name] = float(value)
    return values


def interpolated_zero(chosen, zero):
    """The zero that a straight line between the two sweep points around it gives."""
    start, _ = benches.sweep(chosen)
    below = start + math.floor((zero - start) / benches.STEP) * benches.STEP
    above = below + benches.STEP
    low, high = (math.tanh((x - zero) / SPREAD) for x in (below, above))
    return below - low * (above - below) / (high - low)


def test_search_inside_and_outside_the_window(chosen, tmp_path):
    ideal = {name: value for name, _, value in benches.crossings(chosen)}
    zeros = {"a": ideal["a1"] + 0.099,    # just inside the window of a1
             "i": ideal["i1"] - 0.101,    # just outside the window of i1, in no other
             "b": ideal["b1"] - 0.0004}
    values = run_stand_in(chosen, tmp_path, zeros)

    for name, output in (("a1", "a"), ("b1", "b")):
        expected = (interpolated_zero(chosen, zeros[output]) - ideal[name]) * 1000
        assert values[f"zc_{name}_mv"] == pytest.approx(expected, abs=0.002)
    assert values["zc_a1_mv"] == pytest.approx(99.0, abs=0.01)
    assert "zc_i1_mv" not in values
    for name in ("zc_a2_mv", "zc_i3_mv", "zc_b4_mv"):
        assert name not in values

    # slope at the crossing found, with its sign; B falls
    peak = AMPLITUDE / 2 / SPREAD
    assert values["slope_a1_signed"] == pytest.approx(peak, rel=0.01)
    assert values["slope_b1_signed"] == pytest.approx(-peak, rel=0.01)
    assert values["slope_b1"] == pytest.approx(peak, rel=0.01)

    # no crossing found: slope at the ideal position, 101 mV from the zero
    expected = peak / math.cosh(0.101 / SPREAD) ** 2
    assert values["slope_i1_signed"] == pytest.approx(expected, rel=0.02)


def test_supply_current_is_the_largest_draw(chosen, tmp_path):
    values = run_stand_in(chosen, tmp_path, {"a": 0.7, "i": 0.7, "b": 0.7})
    # 1.42 V on 100 kOhm from REFHI, IBIAS's 2 uA from VDD into 1 MOhm
    assert values["idd_ua"] == pytest.approx(14.2 + 2.0, abs=0.05)


@pytest.mark.parametrize("peak", [0.60, 1.30])
def test_supply_current_peak_inside_the_sweep(chosen, tmp_path, peak):
    # 10 uA more in a narrow bump on a sweep point, early in one case and late in the other
    start, stop = benches.sweep(chosen)
    assert start < peak - 0.05 and peak + 0.05 < stop
    centre = start + round((peak - start) / benches.STEP) * benches.STEP
    draw = f"10u * exp(-((V(VIN) - {centre:.6f}) / 0.01) ** 2)"
    values = run_stand_in(chosen, tmp_path, {"a": 0.7, "i": 0.7, "b": 0.7}, draw=draw)
    assert values["idd_ua"] == pytest.approx(14.2 + 2.0 + 10.0, abs=0.05)


def test_bandwidth_of_a_known_pole(chosen, tmp_path):
    ideal = {name: value for name, _, value in benches.crossings(chosen)}
    zeros = {"a": ideal["a1"], "i": ideal["i1"] - 0.101, "b": ideal["b1"]}
    values = run_stand_in(chosen, tmp_path, zeros, benches.bandwidth, series="100k")
    # 100 kOhm into the bench's 50 fF on the P pin, the N pin held
    pole = 1 / (2 * math.pi * 100e3 * 50e-15) / 1e6
    assert values["bw_a1_mhz"] == pytest.approx(pole, rel=0.02)
    assert values["bw_b1_mhz"] == pytest.approx(pole, rel=0.02)
    # taken at the ideal position where no crossing was found
    assert values["bw_i1_mhz"] == pytest.approx(pole, rel=0.02)


# BIAS CELL BENCHES
def test_startup_ramps_the_supply_and_then_the_references(chosen):
    text = benches.startup(chosen)
    assert "VDD VDD 0 pwl(0 0 1e-05 {vdd})" in text
    for name in ("VREFHI", "VREFLO", "VREFBOT", "VVIN"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert "pwl(0 0 {order*1e-05} 0 {order*1e-05+1e-05}" in line
    assert "VEND END 0 {order*1e-05+1e-05}" in text
    assert "let bias_settle_us = (settled - v(end)[0]) * 1e6" in text


def test_bias_loop_loads_the_amplifier_with_every_nbias_gate(chosen):
    text = benches.bias_loop(chosen)
    lines = text.splitlines()
    assert "LBREAK AMP NBIAS 1e9" in lines
    tails = [line for line in lines if line.startswith("XLT")]
    sinks = [line for line in lines if line.startswith("XLS")]
    assert len(tails) == 10 and len(sinks) == 2
    assert all(line.split()[2] == "AMP" for line in tails + sinks)
    assert f"W={chosen.tail.w:g}" in tails[0] and f"nf={chosen.tail.nf}" in tails[0]
    assert "XDUT VDD VSS IBIAS REFLO REFBOT AMP NBIAS PBIAS bias" in lines
