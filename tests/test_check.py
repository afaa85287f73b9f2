import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gerfold import check, decompose, design, sizer, spec as specs

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "designs/fold_slice.toml"
SCHEMATIC = "build/netlist/fold_slice.spice"
SPEC = "specs/fold_slice.toml"
FAULTS = ROOT / "tests" / "faults"
QUICK = ["--corners", "tt", "--slice-pos", "0"]


@pytest.fixture(scope="module")
def chosen():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def chosen_spec():
    return specs.load(SPEC)


def prediction(kind, values, crossing="a2", sense=None, limit=None):
    name = "supply_current" if kind == "supply" else f"{kind}_{crossing}"
    if kind == "error" and limit is None:
        limit = 1.0
    return check.Prediction(name, kind, None if kind == "supply" else crossing, limit, sense, values)


def terms(zc=0.5, slope=-2.0, sigma=1.5, bw=12.0, supply=110.0, found=1, taps=(1e-10, -2e-10)):
    row = {"zc_mv": zc, "found": found, "slope": slope, "sigma": sigma, "bw_mhz": bw,
           "supply_peak_ua": supply}
    for index, value in enumerate(taps):
        row[f"tap_error_mv:t{index}"] = value
    return row


POINT = ("tt", 0)


# RULES
@pytest.mark.parametrize("factor, ok", [(1.24, True), (0.76, True), (1.26, False), (0.74, False)])
@pytest.mark.parametrize("kind", ["sigma", "bandwidth", "supply"])
def test_a_figure_agrees_within_a_quarter_either_way(kind, factor, ok):
    simulated = {"sigma": 1.5, "bandwidth": 12.0, "supply": 110.0}[kind]
    found = {"x": prediction(kind, {POINT: simulated * factor})}
    runs = {POINT: {"a2": terms()}}
    [line] = check.compare(found, runs)
    assert line.ok is ok
    assert line.simulated == simulated


@pytest.mark.parametrize("predicted, simulated, ok", [
    (0.3, -0.3, False),
    (0.05, -0.05, True),
    (-0.05, 0.05, True),
    (0.12, -0.05, False),       # inside the band, but the sign differs past 0.1 mV
    (-0.12, 0.05, False),
    (0.09, -0.05, True),        # under 0.1 mV the sign is free
    (0.74, 0.5, True),          # 0.24 mV apart, either order
    (0.5, 0.74, True),
    (0.76, 0.5, False),         # 0.26 mV apart, either order
    (0.5, 0.76, False),
    (0.5, 0.0, False),          # a simulated zero has no sign
])
def test_crossing_errors_are_held_to_a_quarter_of_the_limit_and_their_sign(predicted, simulated, ok):
    found = {"x": prediction("error", {POINT: predicted})}
    [line] = check.compare(found, {POINT: {"a2": terms(zc=simulated)}})
    assert line.ok is ok


def test_the_error_band_follows_the_row_limit():
    assert check.error_agrees(0.8, 0.5, 2.0)[0]
    assert not check.error_agrees(0.8, 0.5, 1.0)[0]


@pytest.mark.parametrize("sense, simulated, ok", [(-1, -2.0, True), (-1, 2.0, False), (1, 2.0, True),
                                                  (1, -2.0, False)])
def test_slopes_are_compared_signed(sense, simulated, ok):
    found = {"x": prediction("slope", {POINT: 2.0}, sense=sense)}
    [line] = check.compare(found, {POINT: {"a2": terms(slope=simulated)}})
    assert line.ok is ok
    assert line.predicted == 2.0 * sense


def test_a_mixed_predicted_sense_is_a_miss():
    found = {"x": prediction("slope", {POINT: 2.0}, sense=0)}
    [line] = check.compare(found, {POINT: {"a2": terms()}})
    assert not line.ok and "sense" in line.note


def test_a_crossing_that_ngspice_did_not_find_is_a_miss():
    found = {"x": prediction("error", {POINT: 0.5})}
    [line] = check.compare(found, {POINT: {"a2": terms(found=0)}})
    assert not line.ok and line.simulated is None


def test_only_the_simulated_points_and_crossings_are_compared():
    found = {"x": prediction("sigma", {POINT: 1.5, ("ss_hot", 6): 1.5}),
             "y": prediction("sigma", {POINT: 1.5}, crossing="b4")}
    lines = check.compare(found, {POINT: {"a2": terms()}})
    assert [(line.figure, line.point) for line in lines] == [("sigma_a2", "tt slice_pos 0")]


# PREDICTIONS
def written(tmp_path, edit):
    text = (ROOT / DESIGN).read_text()
    path = tmp_path / "design.toml"
    path.write_text(edit(text))
    return str(path)


def test_the_committed_design_predicts_every_binding_row(chosen_spec):
    found = check.predictions(DESIGN, chosen_spec)
    binding = [row.name for row in chosen_spec.rows if not row.stretch and row.name != "area"]
    assert sorted(found) == sorted(binding)
    assert found["slope_a2"].sense == -1 and found["slope_a1"].sense == 1
    assert len(found["error_a1"].values) == 10
    assert found["error_a1"].values[("ss_cold", 0)] == pytest.approx(-2.49916)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("[predicted.")[0], "no predicted figures"),
    (lambda text: text.replace("[predicted.sigma_b3]", "[unused.sigma_b3]"), "no prediction for the row sigma_b3"),
    (lambda text: re.sub(r"(\[predicted.bandwidth_i2\][^\[]*?)\ntt = \[[^\]]*\]", r"\1", text, count=1, flags=re.S),
     "bandwidth_i2 has no figure at tt"),
    (lambda text: re.sub(r"(\[predicted.slope_b1\][^\[]*?)\nsense = \S+", r"\1", text, count=1, flags=re.S),
     "slope_b1 has no sense"),
    (lambda text: re.sub(r"(\[predicted.error_a3\][^\[]*?\ntt = )\[[^\]]*\]", r'\1["x", 1.0]', text, count=1,
                         flags=re.S), "not a number"),
    (lambda text: re.sub(r"(\[predicted.error_a3\][^\[]*?\ntt = )\[[^\]]*\]", r"\1[1.0]", text, count=1,
                         flags=re.S), "2 figures, one a slice position, belong"),
    (lambda text: text + "\n[broken\n", "design.toml"),
])
def test_a_missing_or_garbled_prediction_fails(tmp_path, chosen_spec, edit, message):
    path = written(tmp_path, edit)
    with pytest.raises(check.CheckError, match=re.escape(message)):
        check.predictions(path, chosen_spec)


def test_a_missing_design_file_fails(chosen_spec, tmp_path):
    with pytest.raises(check.CheckError, match="No such file"):
        check.predictions(str(tmp_path / "none.toml"), chosen_spec)


# INL
def inl_case(folder_terms, slopes):
    """Predictions and runs with the same figures, one crossing a point."""
    found, runs = {}, {}
    for index, ((zc, sigma), slope) in enumerate(zip(folder_terms, slopes)):
        point = ("tt", index)
        runs[point] = {"a2": terms(zc=zc, sigma=sigma, slope=-slope)}
        for kind, value in (("error", zc), ("sigma", sigma), ("slope", slope)):
            entry = found.setdefault(kind, prediction(kind, {}, sense=-1))
            entry.values[point] = value
    return found, runs


@pytest.mark.parametrize("order", [1, -1])
def test_the_simulated_inl_takes_the_largest_terms_by_hand(order):
    folder_terms = [(0.5, 1.0), (-2.0, 0.9)][::order]   # 3.5 and 4.7 mV at 3 sigma
    slopes = [2.5, 1.8][::order]
    found, runs = inl_case(folder_terms, slopes)
    inl = check.simulated_inl(found, runs, 6.25e-3)
    assert inl["folder_mv"] == pytest.approx(4.7)
    assert inl["least_slope"] == pytest.approx(1.8)
    assert inl["ladder_mv"] == pytest.approx(2e-10)
    assert inl["sum_mv"] == pytest.approx(4.7 + 2e-10)
    assert inl["comparator_allowed_mv"] == pytest.approx((6.25 - 4.7 - 2e-10) * 1.8)


def test_the_inl_terms_agree_when_ngspice_gives_the_predicted_figures(chosen_spec):
    found, runs = inl_case([(0.5, 1.0), (-2.0, 0.9)], [2.5, 1.8])
    lines = {line.figure: line for line in check.compare_inl(found, runs, chosen_spec)}
    assert set(lines) == {"inl.ladder_mv", "inl.folder_mv", "inl.least_slope", "inl.sum_mv",
                          "inl.comparator_allowed_mv"}
    assert lines["inl.folder_mv"].ok and lines["inl.least_slope"].ok
    assert lines["inl.ladder_mv"].ok and lines["inl.ladder_mv"].bound
    # the prediction carries the 0.4 mV ladder allowance, ngspice's taps almost nothing
    assert lines["inl.sum_mv"].predicted == pytest.approx(5.1)
    assert lines["inl.sum_mv"].ok


def test_a_folder_term_a_third_off_misses(chosen_spec):
    found, runs = inl_case([(0.5, 1.0), (-2.0, 0.9)], [2.5, 1.8])
    runs[("tt", 1)]["a2"]["sigma"] = 1.5                  # 6.5 mV simulated against 4.7
    lines = {line.figure: line for line in check.compare_inl(found, runs, chosen_spec)}
    assert not lines["inl.folder_mv"].ok


def test_tap_errors_past_the_ladder_allowance_miss(chosen_spec):
    found, runs = inl_case([(0.5, 1.0)], [2.5])
    runs[("tt", 0)]["a2"]["tap_error_mv:t1"] = -0.41
    lines = {line.figure: line for line in check.compare_inl(found, runs, chosen_spec)}
    assert not lines["inl.ladder_mv"].ok
    runs[("tt", 0)]["a2"]["tap_error_mv:t1"] = -0.39
    lines = {line.figure: line for line in check.compare_inl(found, runs, chosen_spec)}
    assert lines["inl.ladder_mv"].ok


def test_the_inl_needs_tap_errors(chosen_spec):
    found, runs = inl_case([(0.5, 1.0)], [2.5])
    runs[("tt", 0)]["a2"] = {k: v for k, v in runs[("tt", 0)]["a2"].items() if "tap" not in k}
    with pytest.raises(check.CheckError, match="tap errors"):
        check.compare_inl(found, runs, chosen_spec)


# LISTED MISSES
def test_pending_rows_list_misses_by_figure(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fold_slice:spec:error_a1   signoff's own row\n"
                    "gerfold:check:error_a1     the fold-1 model\n"
                    "gerfold:check:inl.*        the INL terms\n")
    listed = check.pending(str(path))
    assert listed == {"error_a1": "the fold-1 model", "inl.*": "the INL terms"}
    lines = [check.Line("error_a1", "tt slice_pos 0", 1.0, 2.0, False),
             check.Line("error_a2", "tt slice_pos 0", 1.0, 2.0, False),
             check.Line("inl.sum_mv", "worst", 1.0, 1.0, True)]
    assert check.settle(lines, listed, whole=True) == ["inl.*"]
    assert [line.listed for line in lines] == [True, False, False]
    assert check.settle(lines, listed, whole=False) == []


def test_a_pending_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gerfold:check:error_a1\n")
    with pytest.raises(check.CheckError, match="no reason"):
        check.pending(str(path))


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(check.CheckError, match="No such file"):
        check.pending(str(tmp_path / "pending"))


# WITH NGSPICE
def run_check(cwd, *extra):
    return subprocess.run([sys.executable, "-m", "gerfold", "check", *QUICK, *extra], cwd=cwd,
                          capture_output=True, text=True, timeout=600)


def test_a_missing_netlist_fails_with_its_path(tmp_path):
    result = run_check(ROOT, "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "no emitted netlist" in result.stderr


def test_a_kit_without_mismatch_constants_fails(tmp_path, chosen, chosen_spec):
    (tmp_path / "sky130A").mkdir()
    old = os.environ.get("PDK_ROOT")
    os.environ["PDK_ROOT"] = str(tmp_path)
    try:
        with pytest.raises(check.CheckError, match="models_global.spice"):
            check.run(chosen, chosen_spec, DESIGN, SCHEMATIC, ["tt"], [0], ["a2"], 1)
    finally:
        os.environ["PDK_ROOT"] = old


def test_an_ngspice_that_fails_fails_the_check(tmp_path, chosen, chosen_spec, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(check.CheckError, match="ngspice failed: Error: no such model"):
        check.run(chosen, chosen_spec, DESIGN, SCHEMATIC, ["tt"], [0], ["a2"], 1)


def test_the_wiring_and_drains_that_the_sizer_assumed_are_stamped(chosen):
    prepared = decompose.prepare(SCHEMATIC, SCHEMATIC, chosen)
    found = sizer.parasitics(chosen)
    check.stamp(prepared, chosen, found)
    corner = decompose.load_corners(["tt"])[0]
    text = decompose.deck(chosen, prepared, decompose.kit_path(chosen), corner, 0, ["a2"],
                          decompose.slice_role)
    wires = re.findall(r"^c_wire_(\w+) (\S+) 0 (\S+)$", text, re.M)
    assert {node: float(value) for node, _, value in wires} == pytest.approx(found["wiring"])
    # each drain on OUTA_P carries its fingers' diffusion, counted as the sizer counts them
    strip = sizer.STRIP
    finger = chosen.pair.finger_w
    line = next(l for l in text.splitlines() if l.startswith("x_xfa_xmi2 "))
    assert f"ad={strip / 2 * finger * chosen.pair.nf:.6g}" in line
    assert f"pd={(finger + strip) * chosen.pair.nf:.6g}" in line
    ends = [l for l in text.splitlines() if l.startswith("x_xfa_xmt2 ")]
    assert "ad=" not in ends[0]


def patched_tree(tmp_path, patch):
    for folder in ("gerfold", "layout", "designs", "specs", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    if patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                                cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    emitted = subprocess.run([sys.executable, "-m", "gerfold", "emit"], cwd=tmp_path,
                             capture_output=True, text=True, timeout=300)
    assert emitted.returncode == 0, emitted.stderr
    return tmp_path


def entry(name):
    with open(ROOT / "signoff" / "fold_slice.toml", "rb") as handle:
        return next(e for e in tomllib.load(handle)["fault"] if e["name"] == name)


CHECK_FAULTS = ("port_order_swapped", "inl_offset_minimum")


@pytest.fixture(scope="module")
def fault_runs(tmp_path_factory):
    """The faults' command on a clean copy and on each patched one, run side by side."""
    commands = {entry(name)["command"] for name in CHECK_FAULTS}
    assert len(commands) == 1, "the check's faults run different commands"
    trees = {None: patched_tree(tmp_path_factory.mktemp("clean"), None)}
    for name in CHECK_FAULTS:
        trees[name] = patched_tree(tmp_path_factory.mktemp(name), ROOT / entry(name)["patch"])
    command = next(iter(commands)).split()
    with concurrent.futures.ThreadPoolExecutor(len(trees)) as pool:
        done = pool.map(lambda tree: subprocess.run(command,
                                                    cwd=tree, capture_output=True, text=True, timeout=600),
                        trees.values())
        return dict(zip(trees, done))


def test_the_check_passes_the_clean_copy_at_its_quick_point(fault_runs):
    clean = fault_runs[None]
    assert clean.returncode == 0, clean.stdout + clean.stderr
    for name in CHECK_FAULTS:
        assert entry(name)["says"] not in clean.stdout


@pytest.mark.parametrize("name", CHECK_FAULTS)
def test_the_faults_of_the_check_fail_it(fault_runs, name):
    faulty = fault_runs[name]
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    assert entry(name)["says"] in faulty.stdout


@pytest.mark.parametrize("change, message", [(1, "fewer drains on outa_p"), (-1, "more sky130_fd_pr__pfet_01v8")])
def test_drains_that_differ_from_the_sizer_count_fail(chosen, change, message):
    prepared = decompose.prepare(SCHEMATIC, SCHEMATIC, chosen)
    found = sizer.parasitics(chosen)
    bleed = [finger for finger in found["diffusion"]["ap"] if "pfet" in finger[0]]
    found["diffusion"]["ap"] = [f for f in found["diffusion"]["ap"] if "pfet" not in f[0]] + \
        bleed[:len(bleed) + change] + bleed[:max(change, 0)]
    with pytest.raises(check.CheckError, match=message):
        check.stamp(prepared, chosen, found)
