import concurrent.futures
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from gerfold import benches, decompose, design, mismatch
from gerfold.cli import main

CASES = Path(__file__).parent / "cases"
STAND_IN = str(CASES / "decompose_stand_in.spice")
FLAT = str(CASES / "decompose_stand_in_flat.spice")
DESIGN = "tests/cases/first_slice.toml"
BUILT = "designs/fold_slice.toml"
SCHEMATIC = "build/netlist/fold_slice.spice"
EXTRACTED = "build/extracted/fold_slice_oriented.spice"

# stand-in values
TAIL = 100e-6            # A, ideal
LOAD_C = 1e-12 + 50e-15  # F, its own capacitor and the bench's load
W, L = 10.0, 2.0         # um, each pair device


@pytest.fixture(scope="module")
def chosen():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def built():
    """The design that make emit and make extract built the netlists from."""
    return design.load(BUILT)


def stand_in_group(name, fold):
    return "pair" if name.startswith("XFA/M") else "loads"


def stand_in_role(name):
    return "pair" if name.startswith("XFA/M") else None


def run_stand_in(chosen, netlist):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    results, _ = decompose.run(chosen, netlist, netlist, ["tt"], [0], 1, crossings=["a1"],
                               group=stand_in_group, role=stand_in_role)
    assert [(corner, position) for corner, position, _ in results] == [("tt", 0)]
    return results[0][2]["a1"]


@pytest.fixture(scope="module")
def stand_in(chosen):
    return run_stand_in(chosen, STAND_IN)


def unit_sigma_by_hand():
    """res_high_po_0p69, l 4.2 um, from the kit's constants at nominal.

    The kit divides its mismatch by the drawn width and length; the resistances use the
    effective ones.
    """
    weff = 0.69 - 0.001
    leff = 4.2 + 0.247
    body = 325.0 * leff / weff
    head = 345.8312 / (weff + 0.1558)
    spread = math.hypot(body * 2.06e-2 / math.sqrt(0.69 * 4.2), head * 6.3e-2 / math.sqrt(0.69))
    return spread / (body + head)


# STAND-IN, BY HAND
def test_stand_in_crossing(stand_in):
    # symmetric pair on the tap of a1
    assert stand_in["found"] == 1
    assert stand_in["x_v"] == pytest.approx(0.6325, abs=1e-6)
    assert stand_in["slope"] > 0


def test_threshold_moves_the_crossing_by_one_sigma(stand_in):
    sigma = 5.456e-3 / math.sqrt(W * L) * 1000
    assert stand_in["shift:XFA/MI1"] == pytest.approx(sigma, rel=0.02)
    assert stand_in["shift:XFA/MR1"] == pytest.approx(-sigma, rel=0.02)
    assert stand_in["pair"] == pytest.approx(sigma * math.sqrt(2), rel=0.02)


def test_load_sensitivity(stand_in):
    # Half the tail in each load. Raising the load of OUTA_N, which falls with VIN, raises the
    # difference, so the crossing moves down. The hand figure leaves out the pair's output
    # resistance, about 1 % here.
    for name, sense in (("R(outa_n,vdd)", -1), ("R(outa_p,vdd)", 1)):
        assert stand_in[f"i_ua:{name}"] == pytest.approx(-TAIL / 2 * 1e6, rel=1e-3)
        resistance = stand_in[f"v:{name}"] / (stand_in[f"i_ua:{name}"] * 1e-6)
        expected = sense * TAIL / 2 * resistance * unit_sigma_by_hand() / stand_in["slope"] * 1000
        assert stand_in[f"shift:{name}"] == pytest.approx(expected, rel=0.02)


def test_output_pole_and_tap_resistance(stand_in):
    load = stand_in["v:R(outa_p,vdd)"] / (stand_in["i_ua:R(outa_p,vdd)"] * 1e-6)
    assert stand_in["r_a_kohm"] * 1000 == pytest.approx(load, rel=0.02)
    pole = 1 / (2 * math.pi * load * LOAD_C) / 1e6
    assert stand_in["f_a_mhz"] == pytest.approx(pole, rel=0.05)
    assert stand_in["c_a_ff"] == pytest.approx(LOAD_C * 1e15, rel=0.05)

    # 10k to REFLO against 630k to REFHI, and 20k against 620k
    assert stand_in["r_tap0_kohm"] == pytest.approx(10 * 630 / 640, rel=0.02)
    assert stand_in["r_tap1_kohm"] == pytest.approx(20 * 620 / 640, rel=0.02)
    # 10k on each pin of I
    assert stand_in["r_i_kohm"] == pytest.approx(10.0, rel=0.02)


def test_missed_crossing_is_taken_at_its_ideal_input(chosen, tmp_path):
    # 200k below T0 puts the tap about 180 mV above a1, outside its window
    text = Path(STAND_IN).read_text().replace("RT0 REFLO T0 10k", "RT0 REFLO T0 200k")
    path = tmp_path / "far.spice"
    path.write_text(text)
    row = run_stand_in(chosen, str(path))
    assert row["found"] == 0
    assert row["x_v"] == pytest.approx(0.6325, abs=1e-9)
    assert row["zc_mv"] == 0


# MAPPING
def test_slice_netlists_give_the_same_devices_and_strings(built):
    schematic = decompose.prepare(SCHEMATIC, SCHEMATIC, built)
    extracted = decompose.prepare(EXTRACTED, SCHEMATIC, built)
    assert list(extracted.devices) == list(schematic.devices)
    # seventeen devices in each folder, eleven in the bias cell
    assert len(schematic.devices) == 45
    for name, device in schematic.devices.items():
        assert extracted.devices[name].width == pytest.approx(device.width), name
    assert extracted.devices["XFA/MI2"].gate == "vin"
    assert len(extracted.devices["XFA/MI2"].fingers) == built.pair.nf
    assert extracted.dummies > 0 and schematic.dummies == 0

    counts = {name: len(s.units) for name, s in schematic.strings.items()}
    assert counts == {name: len(s.units) for name, s in extracted.strings.items()}
    assert counts["R(outa_p,vdd)"] == built.load_units
    assert counts["R(outa_n,outb_p)"] == 2 * built.interpolator_units
    assert counts["R(t0,t1)"] == 2
    assert counts["R(refbot,xbias_x)"] == built.bias_units


def test_every_slice_device_has_a_group(built):
    prepared = decompose.prepare(SCHEMATIC, SCHEMATIC, built)
    for name in list(prepared.devices) + list(prepared.strings):
        assert decompose.slice_group(name, 2) in decompose.GROUPS, name


@pytest.mark.parametrize("name, fold, group", [
    ("XFA/MI2", 2, "pair"), ("XFB/MR2", 2, "pair"), ("XFA/MI2", 3, "steered"),
    ("XFA/MR1", 2, "steered"), ("XFA/MR0", 1, "dummy"), ("XFB/MI0", 2, "dummy"),
    ("XFB/MT0", 1, "tails"), ("XFA/MBN", 1, "bleed"), ("XBIAS/MNREF", 1, "bias"),
    ("R(outb_n,vdd)", 1, "loads"), ("R(t16,t9)", 1, "ladder"), ("R(outa_n,outb_p)", 1, "interpolator"),
    ("XBIAS/MNS", 1, "bias"), ("R(refbot,xbias_x)", 1, "bias"),
])
def test_groups_follow_the_fold(name, fold, group):
    assert decompose.slice_group(name, fold) == group


def test_fingers_and_dummies_of_a_flat_netlist(chosen):
    prepared = decompose.prepare(FLAT, STAND_IN, chosen)
    assert {name: (d.width, len(d.fingers)) for name, d in prepared.devices.items()} == {
        "XFA/MI1": (10.0, 2), "XFA/MR1": (10.0, 2)}
    assert prepared.dummies == 2
    # the load of OUTA_P is written VDD first in the flat netlist and last in the stand-in
    assert list(prepared.strings) == ["R(outa_n,vdd)", "R(outa_p,vdd)"]
    assert list(decompose.prepare(STAND_IN, STAND_IN, chosen).strings) == list(prepared.strings)


# FAILURES
def test_extra_device_fails(chosen):
    with pytest.raises(decompose.DecomposeError, match=r"X8 .*maps to no schematic device"):
        decompose.prepare(str(CASES / "decompose_extra_device.spice"), STAND_IN, chosen)


def test_device_matching_two_fails(chosen, tmp_path):
    text = Path(STAND_IN).read_text().replace(
        "ITAIL S VSS 100u", "ITAIL S VSS 100u\nXMI9 OUTN VIN S VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 m=1")
    schematic = tmp_path / "twice.spice"
    schematic.write_text(text)
    with pytest.raises(decompose.DecomposeError, match="maps to 2 schematic devices"):
        decompose.prepare(FLAT, str(schematic), chosen)


def test_string_difference_fails(chosen, tmp_path):
    text = Path(FLAT).read_text().replace(
        "X6 OUTA_N VDD VSS sky130_fd_pr__res_high_po_0p69 l=4.2",
        "X6 OUTA_N mid VSS sky130_fd_pr__res_high_po_0p69 l=4.2\n"
        "X9 mid VDD VSS sky130_fd_pr__res_high_po_0p69 l=4.2")
    path = tmp_path / "longer.spice"
    path.write_text(text)
    with pytest.raises(decompose.DecomposeError, match=r"R\(outa_n,vdd\) \(2 units\)"):
        decompose.prepare(str(path), STAND_IN, chosen)


def test_unparsed_netlist_line_fails(tmp_path, chosen):
    path = tmp_path / "include.spice"
    path.write_text(Path(STAND_IN).read_text().replace("RIB IBIAS", ".include nokit.spice\nRIB IBIAS"))
    with pytest.raises(decompose.DecomposeError, match="can't read '.include nokit.spice'"):
        decompose.prepare(str(path), str(path), chosen)


def test_missing_netlist_fails(tmp_path, capsys):
    assert main(["decompose", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice: no such netlist" in capsys.readouterr().err


def test_missing_design_fails(tmp_path, capsys):
    assert main(["decompose", str(tmp_path / "none.toml")]) == 1
    assert "none.toml: no such design file" in capsys.readouterr().err


def test_ngspice_error_fails(chosen):
    netlist = str(CASES / "decompose_nokit.spice")
    with pytest.raises(decompose.DecomposeError, match="ngspice failed: .*nokit_fd_pr__cap_mim"):
        decompose.run(chosen, netlist, netlist, ["tt"], [0], 1, crossings=["a1"],
                      group=stand_in_group, role=stand_in_role)


def test_garbled_output_line_fails():
    assert decompose.values("dq_a1_slope = -2.7715585150e+00\nx_a1 = 0.8\n") == {
        "dq_a1_slope": pytest.approx(-2.771558515)}
    for garbled in ("dq_a1_slope = -2.77.1e+00", "dq_a1_slope = nan", "dq_a1_slope -2.7",
                    "dq_a1_slope = 1.0 V"):
        with pytest.raises(decompose.DecomposeError, match="can't read the ngspice line"):
            decompose.values(garbled + "\n")


def test_missing_value_fails(chosen):
    prepared = decompose.prepare(STAND_IN, STAND_IN, chosen)
    found = {"dq_supply": 100.0, "dq_a1_x": 0.6325, "dq_a1_found": 1.0}
    with pytest.raises(decompose.DecomposeError, match=r"no value for the slope at a1 \(dq_a1_slope\)"):
        decompose.terms(found, chosen, prepared, decompose.kit_path(chosen), ["a1"],
                        stand_in_group, stand_in_role, "tt sp0")


def test_window_just_past_the_sweep_fails(chosen):
    start, stop = benches.sweep(chosen)
    ideal = dict((name, value) for name, _, value in benches.crossings(chosen))
    top = ideal["b4"] + benches.WINDOW
    decompose.check_windows(chosen, ["b4"], start, top)
    with pytest.raises(decompose.DecomposeError, match="search window of b4"):
        decompose.check_windows(chosen, ["b4"], start, top - benches.STEP)
    bottom = ideal["a1"] - benches.WINDOW
    decompose.check_windows(chosen, ["a1"], bottom, stop)
    with pytest.raises(decompose.DecomposeError, match="search window of a1"):
        decompose.check_windows(chosen, ["a1"], bottom + benches.STEP, stop)


def test_kit_constant_missing_fails(chosen):
    with pytest.raises(decompose.DecomposeError, match="no sw_mm_vth0_sky130_fd_pr__nfet_nokit"):
        decompose.vth_sigma(decompose.kit_path(chosen), "sky130_fd_pr__nfet_nokit", 1.0, 1.0)


def test_unknown_corner_fails():
    with pytest.raises(decompose.DecomposeError, match="no corner nokit"):
        decompose.load_corners(["tt", "nokit"])


def test_models_follow_the_corner(chosen):
    corner = decompose.load_corners(["ss_hot"])[0]
    lines = decompose.model_lines(decompose.kit_path(chosen), corner)
    assert ".param MC_MM_SWITCH=0" in lines and ".param MC_PR_SWITCH=0" in lines
    names = [os.path.basename(line.split()[1]) for line in lines if line.startswith(".include")]
    assert "parameters_fet_ss.spice" in names and "parameters_res_high.spice" in names
    assert "res_high__cap_high.spice" in names and "res_typical__cap_typical.spice" not in names


# A SECOND SIMULATION OF TWO SHIFTS
def _crossing_of(chosen, head, label):
    # a2's own search window, on the bench's sweep grid
    ideal = next(value for name, _, value in benches.crossings(chosen) if name == "a2")
    start = benches.sweep(chosen)[0]
    low = start + math.floor((ideal - benches.WINDOW - start) / benches.STEP + 1e-6) * benches.STEP
    high = start + math.ceil((ideal + benches.WINDOW - start) / benches.STEP - 1e-6) * benches.STEP
    control = [".control", "set num_threads=1", "set dpolydegree=4",
               f"dc VVIN {low - benches.STEP:.6g} {high + benches.STEP:.6g} {benches.STEP:.6g}"]
    control += benches._search(chosen, ["a2"]) + ["print x_a2", ".endc", ".end"]
    text = decompose.simulate(head + "\n".join(control) + "\n", label)
    found = re.search(r"^x_a2\s*=\s*(\S+)$", text, re.M)
    assert found, f"{label}: no crossing printed"
    return float(found.group(1))


def test_one_sigma_steps_against_a_resweep(built):
    chosen = built
    # a tail's threshold as a gate step, and a ladder string made longer through the kit's own
    # resistor model, each re-swept and set against the decomposition's linear shift
    results, prepared = decompose.run(chosen, SCHEMATIC, SCHEMATIC, ["tt"], [0], 1, crossings=["a2"])
    terms = results[0][2]["a2"]
    corner = decompose.load_corners(["tt"])[0]
    text = decompose.deck(chosen, prepared, decompose.kit_path(chosen), corner, 0, ["a2"],
                          decompose.slice_role)
    head = text[:text.index(".control")]

    finger = next(line for line in head.splitlines() if line.lower().startswith("x_xfa_xmt1 "))
    source = "v_g" + re.search(r"dq_g(\d+)", finger).group(1)
    sigma = decompose.vth_sigma(decompose.kit_path(chosen), chosen.tail.model, chosen.tail.w,
                                chosen.tail.l)
    lines = [re.sub(rf"^({source} \S+ \S+) 0$", rf"\g<1> {-sigma:.9g}", line) for line in head.splitlines()]
    assert lines != head.splitlines()
    tail_step = "\n".join(lines) + "\n"

    string = prepared.strings["R(t1,t8)"]
    head_r, body_r = mismatch.unit_resistances(string.model, chosen.unit_l)
    step = decompose.unit_sigma(decompose.kit_path(chosen), string.model, chosen.unit_l) \
        / math.sqrt(len(string.units)) * (head_r + body_r)
    longer = chosen.unit_l + step * (chosen.unit_l + 0.247) / body_r
    names = {unit.deck_name for unit in string.units}
    drawn = re.escape(f"l={chosen.unit_l:g}")
    lines = [re.sub(rf"\b{drawn}\b", f"l={longer:.6f}", line)
             if line.split() and line.split()[0].lower() in names else line
             for line in head.splitlines()]
    longer_string = "\n".join(lines) + "\n"

    # the three sweeps are independent, and two cores take them in parallel
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        base, tail, resistor = pool.map(lambda job: _crossing_of(chosen, *job), [
            (head, "nominal"), (tail_step, "tail step"), (longer_string, "longer string")])
    assert (tail - base) * 1000 == pytest.approx(terms["shift:XFA/MT1"], rel=0.02)
    assert (resistor - base) * 1000 == pytest.approx(terms["shift:R(t1,t8)"], rel=0.02)
