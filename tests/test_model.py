import copy
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gerfold import budget, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / model.BENCH
SLOPES = ROOT / model.SLOPES
NAMES = [f"{output}{fold}" for output in "aib" for fold in range(1, 5)]
IDEAL = {name: 0.7025 + 0.0125 * "aib".index(name[0]) + 0.2 * (int(name[1]) - 1) for name in NAMES}
LEVELS = {"refhi": 1.49, "reflo": 0.69, "refbot": 0.49, "ibias": 2e-6}


# SYNTHETIC RUNS
def folder_parameters(output):
    """A folder much like the extracted one: an offset, the bottom dummy and four pairs."""
    shift = 0.0125 * "aib".index(output)
    parameters = [-0.09, -0.07, 0.575 + shift, 0.065]
    for fold in range(4):
        parameters += [(0.17 if fold % 2 == 0 else -0.18), 0.706 + shift + 0.2 * fold, 0.092]
    return np.array(parameters)


def synthetic_run(transform=None):
    """A run whose figures follow from the folder shapes, as a bench would measure them."""
    vin = np.arange(0.59625, 1.43375 + 1e-9, 0.00625)
    figures = {"ibias_v": 0.63, "iref_hi_ua": 4.66, "iref_bot_ua": -6.66, "idd_ua": 95.5}
    transfer = {"vin": vin}
    for output in "aib":
        parameters = folder_parameters(output)
        transfer[f"diff_{output}"] = model.shape(vin, parameters)
        transfer[f"cm_{output}"] = 1.07 - 0.02 * (vin - 0.69)
        for fold in range(1, 5):
            name = f"{output}{fold}"
            crossing = model.optimize.brentq(lambda v: model.shape(v, parameters),
                                             IDEAL[name] - 0.05, IDEAL[name] + 0.05)
            figures[f"zc_{name}_mv"] = (crossing - IDEAL[name]) * 1000
            figures[f"slope_{name}_signed"] = model.slope(crossing, parameters)
            figures[f"bw_{name}_mhz"] = 20.0 / fold
    run = {"figures": figures, "transfer": transfer}
    if transform:
        transform(run)
    return run


def items_of(modelled, extracted=None):
    return model.compare("fit.tt_sp0", NAMES, extracted or synthetic_run(), modelled)


def failing(items):
    return sorted(item.figure for item in items if not item.ok)


# TOLERANCES
def nudge(figure, value):
    def transform(run):
        run["figures"][figure] += value
    return transform


def scale(figure, factor):
    def transform(run):
        run["figures"][figure] *= factor
    return transform


@pytest.mark.parametrize("transform, ok", [
    (nudge("zc_a2_mv", 0.099), True), (nudge("zc_a2_mv", 0.101), False),
    (nudge("zc_a2_mv", -0.101), False),
    (scale("slope_i3_signed", 1.049), True), (scale("slope_i3_signed", 1.051), False),
    (scale("slope_i3_signed", 0.949), False),
    (scale("bw_b4_mhz", 1.099), True), (scale("bw_b4_mhz", 1.101), False),
    (scale("bw_b4_mhz", 0.899), False),
])
def test_figure_tolerances(transform, ok):
    found = failing(items_of(synthetic_run(transform)))
    assert len(found) == (0 if ok else 1)


def test_each_tolerance_names_its_figure():
    assert failing(items_of(synthetic_run(nudge("zc_a2_mv", 0.101)))) == ["crossing_a2"]
    assert failing(items_of(synthetic_run(scale("slope_i3_signed", 1.051)))) == ["slope_i3"]
    assert failing(items_of(synthetic_run(scale("bw_b4_mhz", 0.899)))) == ["bandwidth_b4"]


@pytest.mark.parametrize("fraction, ok", [(0.049, True), (0.051, False)])
def test_output_tolerance_at_one_point(fraction, ok):
    extracted = synthetic_run()
    swing = float(np.ptp(extracted["transfer"]["diff_i"]))
    point = model.sample_points(len(extracted["transfer"]["vin"]))[17]

    def transform(run):
        run["transfer"]["diff_i"] = run["transfer"]["diff_i"].copy()
        run["transfer"]["diff_i"][point] += fraction * swing
    found = failing(items_of(synthetic_run(transform), extracted))
    assert found == ([] if ok else ["output_i"])


def test_output_between_sample_points_is_not_judged():
    extracted = synthetic_run()
    points = model.sample_points(len(extracted["transfer"]["vin"]))
    between = next(index for index in range(len(extracted["transfer"]["vin"])) if index not in points)

    def transform(run):
        run["transfer"]["diff_a"] = run["transfer"]["diff_a"].copy()
        run["transfer"]["diff_a"][between] += 1.0
    assert failing(items_of(synthetic_run(transform), extracted)) == []


def test_sample_points_spread_over_the_sweep():
    points = model.sample_points(135)
    assert len(points) == model.POINTS and points[0] == 0 and points[-1] == 134
    assert max(np.diff(points)) <= 4
    with pytest.raises(model.ModelError, match="fewer than 40"):
        model.sample_points(39)


def test_inverted_output_fails_on_that_output_only():
    def invert(run):
        run["transfer"]["diff_b"] = -run["transfer"]["diff_b"]
        for fold in range(1, 5):
            run["figures"][f"slope_b{fold}_signed"] *= -1
    assert failing(items_of(synthetic_run(invert))) == ["output_b", "sense_b"]


def test_sweeps_apart_fail():
    def shift(run):
        run["transfer"]["vin"] = run["transfer"]["vin"] + 0.001
    with pytest.raises(model.ModelError, match="swept apart"):
        items_of(synthetic_run(shift))


# WORST
def test_worst_in_both_orders():
    first = model.Item("fit.tt_sp0", "crossing_a1", 0.0, 0.3, 0.3, 0.1, "mV")
    second = model.Item("fit.tt_sp0", "crossing_b2", 0.0, 0.2, 0.2, 0.1, "mV")
    slope = model.Item("fit.tt_sp0", "slope_a1", 1.0, 1.2, 0.2, 0.05, "relative")
    for items in ([first, second, slope], [slope, second, first]):
        found = model.worst(items)
        assert found["crossing"] is first and found["slope"] is slope


def test_wrong_sense_is_the_worst():
    right = model.Item("fit.tt_sp0", "sense_a", 4, 4, 0, 0, "crossings")
    wrong = model.Item("fit.tt_sp0", "sense_b", 4, 3, 1, 0, "crossings")
    assert model.worst([right, wrong])["sense"] is wrong
    assert model.worst([wrong, right])["sense"] is wrong
    assert right.ok and not wrong.ok


# FIT
@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory):
    """The extracted slice's run at tt, slice_pos 0, kept in tests/cases."""
    folder = tmp_path_factory.mktemp("extracted")
    shutil.copyfile(CASES / "model_transfer.txt", folder / "transfer.txt")
    return model.read_run(str(folder), (CASES / "model_run.ngspice").read_text(), NAMES, "case")


@pytest.fixture(scope="module")
def fitted(extracted_run):
    return model.fit_run(extracted_run, IDEAL, LEVELS)


def test_fit_holds_the_extracted_run(extracted_run, fitted):
    figures, vin = extracted_run["figures"], extracted_run["transfer"]["vin"]
    for output in "aib":
        parameters = [fitted[f"level_{output}"]]
        for term in range(model.TERMS):
            parameters += [fitted[f"amp_{output}{term}"], fitted[f"cen_{output}{term}"] + LEVELS["reflo"],
                           fitted[f"wid_{output}{term}"]]
        curve = extracted_run["transfer"][f"diff_{output}"]
        assert np.max(np.abs(model.shape(vin, parameters) - curve)) < 0.01 * np.ptp(curve)
        for fold in range(1, 5):
            name = f"{output}{fold}"
            crossing = IDEAL[name] + figures[f"zc_{name}_mv"] / 1000
            slope = figures[f"slope_{name}_signed"]
            assert abs(model.shape(crossing, parameters) / slope) < 1e-5
            assert model.slope(crossing, parameters) == pytest.approx(slope, rel=1e-3)


def test_fit_of_the_static_terms(fitted):
    assert fitted["r_ladder"] == pytest.approx(0.8 / 4.6593712304e-6)
    assert fitted["r_extension"] == pytest.approx(0.2 / 6.660444855e-6)
    assert fitted["r_ibias"] == pytest.approx(0.63554897037 / 2e-6)
    assert fitted["i_vdd"] == pytest.approx((95.481122009 - 4.6593712304 - 2) * 1e-6)


def test_poles_meet_the_bandwidths():
    parameters = folder_parameters("a")
    crossings = [IDEAL[f"a{fold}"] for fold in range(1, 5)]
    wanted = [21.0, 12.9, 9.0, 9.9]
    taus = model.fit_poles(parameters, crossings, wanted)
    for crossing, value in zip(crossings, wanted):
        found = model.bandwidth(model.gains(crossing, parameters), taus) / 1e6
        assert found == pytest.approx(value, rel=1e-3)


def test_bandwidth_of_one_pole_by_hand():
    # taken 3 dB below its level at 100 kHz, as the bench takes it
    tau = 1 / (2 * math.pi * 10e6)
    expected = 10e6 * math.sqrt((1 + (1e5 / 10e6) ** 2) * 10 ** 0.3 - 1)
    assert model.bandwidth([2.0], [tau]) == pytest.approx(expected, rel=1e-6)


def test_slope_of_one_pair_by_hand():
    amplitude, width = 0.15, 0.06
    parameters = [0.0, amplitude, 0.9, width]
    assert model.slope(0.9, parameters) == pytest.approx(amplitude / width, rel=1e-12)


# FILES
def test_transfer_file_missing_empty_garbled(tmp_path):
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_transfer(str(tmp_path / "none.txt"), "case")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(model.ModelError, match="not a sweep"):
        model.read_transfer(str(tmp_path / "empty.txt"), "case")
    rows = "\n".join(" ".join(f"{0.6 + 0.01 * row:g} {value}" for value in (1.0,) * 6)
                     for row in range(20))
    (tmp_path / "garbled.txt").write_text(rows.replace("1.0", "1.0x", 1))
    with pytest.raises(model.ModelError, match="can't read a number"):
        model.read_transfer(str(tmp_path / "garbled.txt"), "case")
    (tmp_path / "short.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in rows.split("\n")))
    with pytest.raises(model.ModelError, match="not a sweep"):
        model.read_transfer(str(tmp_path / "short.txt"), "case")


def test_run_without_a_figure_fails(tmp_path):
    shutil.copyfile(CASES / "model_transfer.txt", tmp_path / "transfer.txt")
    log = (CASES / "model_run.ngspice").read_text()
    found = model.read_run(str(tmp_path), log, NAMES, "case")
    assert found["figures"]["zc_a1_mv"] == pytest.approx(-1.9581)
    with pytest.raises(model.ModelError, match="printed no bw_i4_mhz"):
        model.read_run(str(tmp_path), log.replace("bw_i4_mhz", "bw_i4_khz"), NAMES, "case")
    with pytest.raises(model.ModelError, match="can't read"):
        model.read_run(str(tmp_path), log.replace("= 2.1248710000e+01", "= nan"), NAMES, "case")
    with pytest.raises(model.ModelError, match="zc_a1_mv printed twice"):
        model.read_run(str(tmp_path), log + "zc_a1_mv = 1.0\n", NAMES, "case")
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_run(str(tmp_path / "none"), log, NAMES, "case")


def test_parameter_file_round_trip_and_garbled(tmp_path):
    card = {"span": 0.8, "amp_a1": 0.123456789012}
    path = tmp_path / "params.spice"
    model.write_parameters(str(path), {"fold_slice_tt_sp0": card}, {"commit": "none"})
    assert model.read_parameters(str(path)) == {"fold_slice_tt_sp0": pytest.approx(card)}
    path.write_text(path.read_text().replace("amp_a1=", "amp_a1 "))
    with pytest.raises(model.ModelError, match="can't read"):
        model.read_parameters(str(path))
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(model.ModelError, match="no model card"):
        model.read_parameters(str(tmp_path / "empty.spice"))
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_parameters(str(tmp_path / "none.spice"))


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gerfold:model:fit.ss_hot_sp6.output_a  the top end\nfold_slice:spec:x  other\n")
    assert model.pending(str(path)) == {"fit.ss_hot_sp6.output_a": "the top end"}
    path.write_text("gerfold:model:fit.tt_sp0.crossing_a1\n")
    with pytest.raises(model.ModelError, match="gives no reason"):
        model.pending(str(path))


# THE COMPILED MODEL IN NGSPICE
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(str(ROOT / model.SOURCE), str(tmp_path_factory.mktemp("osdi")))


def one_pair_card(amplitude, width, centre):
    card = {"span": 0.8, "level_a": 0.0, "amp_a1": amplitude, "wid_a1": width,
            "cen_a1": centre, "cm0_a": 0.9}
    return model.card_text("one_pair", card)


def test_compiled_slope_by_hand(osdi, tmp_path):
    # A single pair on output A: the differential slope at its centre is amplitude over width.
    amplitude, width = 0.12, 0.05
    deck = "\n".join([
        "* one pair of the Verilog-A model", one_pair_card(amplitude, width, 0.21),
        "VREFLO REFLO 0 0.69", "VREFHI REFHI 0 1.49", "VREFBOT REFBOT 0 0.49", "VDD VDD 0 1.5",
        "IBIAS VDD IBIAS 2u", "VIN VIN 0 0.9",
        "N1 VDD 0 VIN REFLO REFHI REFBOT IBIAS AP AN IP IN BP BN one_pair",
        ".control", f"pre_osdi {osdi}", "dc VIN 0.85 0.95 0.001",
        "let diff = v(AP) - v(AN)", "let gain = deriv(diff)",
        "meas dc at_zero when diff=0", "meas dc slope find gain at=0.9",
        "let common = (v(AP) + v(AN)) / 2", "meas dc cm find common at=0.9",
        ".endc", ".end"])
    log = model.simulate(deck + "\n", str(tmp_path / "run"), "one pair")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("at_zero", "slope", "cm"):
            found[words[0]] = float(words[2])
    assert found["at_zero"] == pytest.approx(0.9, abs=1e-5)
    assert found["slope"] == pytest.approx(amplitude / width, rel=0.01)
    assert found["cm"] == pytest.approx(0.9, abs=1e-6)


def test_compiled_model_inverted_output_fails(osdi, fitted, tmp_path):
    corner = budget.corners()["tt"]
    bench, slopes = BENCH.read_text(), SLOPES.read_text()
    assert model.crossings_of(bench) == pytest.approx(IDEAL)
    assert model.source_levels(bench) == pytest.approx(LEVELS)
    card = fitted
    inverted = dict(card, level_b=-card["level_b"],
                    **{f"amp_b{term}": -card[f"amp_b{term}"] for term in range(model.TERMS)})
    runs = []
    for label, held in (("good", card), ("inverted", inverted)):
        text = model.model_deck(bench, slopes, osdi, model.card_text(model.model_name("tt", 0), held),
                                corner, 0)
        folder = str(tmp_path / label)
        log = model.simulate(text, folder, label)
        runs.append(model.read_run(folder, log, NAMES, label))
    assert failing(model.compare("fit.tt_sp0", NAMES, runs[0], runs[1])) == ["output_b", "sense_b"]
    assert failing(model.compare("fit.tt_sp0", NAMES, runs[0], runs[0])) == []


def test_openvaf_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="openvaf is not on PATH"):
        model.compile_model(str(ROOT / model.SOURCE), str(tmp_path))


def test_openvaf_failure(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text((ROOT / model.SOURCE).read_text().replace("endmodule", ""))
    with pytest.raises(model.ModelError, match="openvaf failed"):
        model.compile_model(str(broken), str(tmp_path / "out"))


# COMMITTED PARAMETERS
def test_committed_parameters_cover_every_corner_and_position():
    cards = model.read_parameters(str(ROOT / model.PARAMETERS))
    wanted = {model.model_name(corner, position) for corner in model.CORNERS
              for position in model.POSITIONS}
    assert set(cards) == wanted
    text = (ROOT / model.PARAMETERS).read_text()
    assert "* command: python3 -m gerfold model" in text
    assert "* commit: " in text and "* extracted netlist: " in text
    for card in cards.values():
        assert card["span"] == pytest.approx(0.8)
        assert all(card[f"wid_{output}{term}"] > 0 for output in "aib" for term in range(model.TERMS))
