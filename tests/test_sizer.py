import dataclasses
import math
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gerfold import budget, design, sizer, spec as specs
from layout import limits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def product():
    return specs.load(str(ROOT / "specs" / "fold_slice.toml"))


def _figures(**changes):
    values = dict(slope=3.3, sigma=0.9, bandwidth=35.0, bandwidth_ss_hot=35.0, tail_headroom=0.06,
                  top_headroom=0.06, bleed_headroom=0.06, error_hard=0.5, error_ends=0.5,
                  supply=150.0, area=12000.0, layout=())
    values.update(changes)
    return sizer.Figures(**values)


# SIZING VARIABLES
@pytest.mark.parametrize("unit_l, units", [(4.11, 41), (2.0, 71), (10.0, 18)])
def test_bias_string_carries_one_finger_current(unit_l, units):
    # by hand: 0.2 V over 2 uA is 100 kOhm, in units of 409 Ohm plus 345 Ohm a square at tt
    unit = 409.0 + 345.0 * unit_l / 0.69
    assert round(100e3 / unit) == units
    assert sizer.bias_units(0.2, unit_l, 0.69) == units


def test_bias_string_length_rounds_to_the_nearer_unit():
    unit = sizer.UNIT_HEAD_TT + sizer.UNIT_SHEET_TT * 4.11 / 0.69
    assert sizer.bias_units(40.49 * sizer.FINGER_CURRENT * unit, 4.11, 0.69) == 40
    assert sizer.bias_units(40.51 * sizer.FINGER_CURRENT * unit, 4.11, 0.69) == 41


def test_every_drawn_pair_finger_is_on_the_grid():
    rng = random.Random(7)
    for _ in range(500):
        vector = [rng.uniform(low, high) for _, low, high, _ in sizer.BOUNDS]
        sizing = sizer.sizing_from(vector)
        finger = sizing.pair_w / sizing.pair_nf
        assert sizing.pair_nf % 2 == 0
        assert abs(finger * 100 - round(finger * 100)) < 1e-6
        assert sizing.bleed_fingers % 2 == 0


def test_design_mirrors_one_tail_finger(product):
    chosen = sizer.make_design(sizer.HAND, product)
    assert (chosen.nsink.w, chosen.nsink.l) == (chosen.tail.finger_w, chosen.tail.l)
    assert (chosen.pref.w, chosen.pref.l) == (chosen.bleed.finger_w, chosen.bleed.l)
    wide = dataclasses.replace(sizer.HAND, tail_finger_w=6.0, pair_w=30.0, pair_nf=10)
    assert sizer.make_design(wide, product).tail.finger_w == pytest.approx(3.0)


def test_hand_sizes_give_the_first_slice(product):
    first = design.load(str(CASES / "first_slice.toml"))
    chosen = sizer.make_design(sizer.HAND, product)
    for part in ("pair", "tail", "bleed", "nsink", "pref", "bias_units", "amp_in", "amp_load", "amp_tail",
                 "amp_ref"):
        assert getattr(chosen, part) == getattr(first, part), part
    assert (chosen.reflo, chosen.unit_l, chosen.load_units, chosen.interpolator_units) == \
        (first.reflo, first.unit_l, first.load_units, first.interpolator_units)


def test_layout_limits_come_from_the_generator(product):
    for name in ("PAIR_FINGER", "BLEED_FINGER", "MIN_L", "check_layout_limits"):
        assert not hasattr(sizer, name), name
    assert sizer.drawable is limits
    assert dict((name, low) for name, low, *_ in sizer.BOUNDS)["pair_l"] == limits.STRAP_L_MIN


@pytest.mark.parametrize("changes, refused", [
    ({}, None),
    ({"tail_finger_w": 3.88}, None), ({"tail_finger_w": 3.87}, "tail: finger 3.87 um"),
    ({"bleed_finger_w": 4.32}, None), ({"bleed_finger_w": 4.31}, "bias.pref: W 4.31 um"),
])
def test_sizings_the_generator_refuses(product, changes, refused):
    # the hand sizing has 5 um pair fingers; MPREF takes the bleed finger
    chosen = sizer.make_design(dataclasses.replace(sizer.HAND, **changes), product)
    problems = limits.check(chosen)
    if refused is None:
        assert problems == []
    else:
        assert any(problem.startswith(refused) for problem in problems), problems


def _leader(score, layout=()):
    figures = _figures(layout=layout)
    return sizer.Candidate(sizer.HAND, figures, ("layout",) if layout else (), {}, score)


def test_refused_leaders_are_never_tried():
    drawn, refused = _leader(2.0), _leader(1.0, ("tail: finger 1 um",))
    for ranked in ([refused, drawn], [drawn, refused]):
        assert sizer.drawn_leaders(ranked) == [drawn]
    with pytest.raises(sizer.SizerError, match="refuses every leading sizing: tail: finger 1 um"):
        sizer.drawn_leaders([refused])
    with pytest.raises(sizer.SizerError, match="no leader"):
        sizer.drawn_leaders([])


# PARASITICS FROM THE EXTRACTED FIXTURE
def test_lumped_wiring_by_hand():
    found = budget.parasitics(sizer.EXTRACTED)["wiring"]
    lumped = sizer.wiring()
    # four direct outputs of about 100 fF each, two interpolated of about 6 fF
    assert lumped["direct"] == pytest.approx(sum(found[n] for n in ("ap", "an", "bp", "bn")) / 4)
    assert 90e-15 < lumped["direct"] < 115e-15
    assert 4e-15 < lumped["interpolated"] < 9e-15
    assert 30e-15 < lumped["tap"] < 55e-15


def test_strip_is_the_extracted_shared_drain():
    # most fingers of the first slice share their drain strip with a neighbour
    ratios = [round(area / width, 4) for node in ("ap", "an", "bp", "bn")
              for _, width, area, _ in budget.parasitics(sizer.EXTRACTED)["diffusion"][node]]
    assert max(set(ratios), key=ratios.count) == pytest.approx(sizer.STRIP / 2)


def test_sizing_takes_every_used_tap_from_the_fixture(product):
    chosen = sizer.make_design(sizer.HAND, product)
    found = sizer.parasitics(chosen)
    assert set(found["wiring"]) == {"ap", "an", "bp", "bn", "ip", "in", "t0", "t1", "t8", "t9",
                                    "t16", "t17", "t24", "t25", "tm8", "tm7"}
    assert set(found["coupling"]) == {"a", "b"}
    assert len(found["diffusion"]["ap"]) == 5 * chosen.pair.nf + chosen.bleed.nf


@pytest.mark.parametrize("drop, message", [
    (r"^C\w+ .*\bt16\b.*$", "t16"),
    (r"^C\w+ .*\b(OUTA_P OUTA_N|OUTA_N OUTA_P)\b.*$", "coupling"),
])
def test_fixture_without_a_net_fails(tmp_path, product, drop, message):
    text = open(sizer.EXTRACTED).read()
    path = tmp_path / "extracted.spice"
    path.write_text(re.sub(drop, "", text, flags=re.M))
    with pytest.raises(sizer.SizerError, match=message):
        sizer.parasitics(sizer.make_design(sizer.HAND, product), str(path))


def test_missing_fixture_fails(tmp_path, product):
    with pytest.raises(budget.BudgetError):
        sizer.parasitics(sizer.make_design(sizer.HAND, product), str(tmp_path / "none.spice"))


# ROWS AND LIMITS
def test_every_binding_row_has_a_kind(product):
    kinds = [sizer.row_kind(row) for row in product.rows if not row.stretch]
    assert len(kinds) == 50
    assert sum(kind == "sigma" for kind, _ in kinds) == 12
    assert ("error", "a1") in kinds and ("sigma", "a1") in kinds and ("supply", None) in kinds


def test_unknown_figure_fails(product):
    row = dataclasses.replace(product.rows[0], figure="crossing.gain_a1", statistic=None)
    with pytest.raises(sizer.SizerError, match="no prediction"):
        sizer.row_kind(row)


def test_limits_take_the_current_budget(product):
    limits = sizer.limits_of(product)
    assert limits == {"supply": 200.0, "slope": 3.0, "sigma": 1.2, "bandwidth": 30.0, "area": 15000.0,
                      "error": 1.0}
    tight = specs.load(str(CASES / "spec_infeasible.toml"))
    assert sizer.limits_of(tight)["supply"] == pytest.approx(120.0)


def test_limits_without_a_kind_fail(product):
    rows = tuple(row for row in product.rows if not row.name.startswith("slope"))
    with pytest.raises(sizer.SizerError, match="no slope limit"):
        sizer.limits_of(dataclasses.replace(product, rows=rows))


# WORST AND BINDING
def _found(corners, **per_corner):
    found = {}
    for corner in corners:
        values = {crossing: {"zc_mv": 0.1, "sigma": 1.0, "slope": -3.5, "bw_mhz": 40.0}
                  for crossing in budget.CROSSINGS}
        values["supply_ua"] = per_corner.get(corner, 150.0)
        found[corner] = {0: values, 6: dict(values)}
    return found


@pytest.mark.parametrize("order", [("ff_cold", "ff_hot"), ("ff_hot", "ff_cold")])
@pytest.mark.parametrize("cold, hot, worst", [(204.0, 198.0, "ff_cold"), (198.0, 225.0, "ff_hot")])
def test_supply_picks_the_higher_corner_in_both_orders(product, order, cold, hot, worst):
    chosen = sizer.make_design(sizer.HAND, product)
    found = _found(order, ff_cold=cold, ff_hot=hot)
    rows = sizer.predict(product, chosen, found, sizer.limits_of(product))
    supply = next(entry for entry in rows if entry["row"].name == "supply_current")
    (corner, _), value, margin = supply["worst"]
    assert corner == worst and value == max(cold, hot)
    assert margin == pytest.approx(200.0 - max(cold, hot))
    assert supply["met"] is (max(cold, hot) <= 200.0)


@pytest.mark.parametrize("first, second", [(0.4, -0.9), (-0.9, 0.4)])
def test_error_row_takes_the_least_margin_of_either_sign(product, first, second):
    chosen = sizer.make_design(sizer.HAND, product)
    found = _found(("tt", "ss_hot"))
    found["tt"][0]["a2"] = dict(found["tt"][0]["a2"], zc_mv=first)
    found["ss_hot"][6]["a2"] = dict(found["ss_hot"][6]["a2"], zc_mv=second)
    rows = sizer.predict(product, chosen, found, sizer.limits_of(product))
    entry = next(entry for entry in rows if entry["row"].name == "error_a2")
    assert entry["worst"][1] == -0.9 and entry["worst"][2] == pytest.approx(0.1)


@pytest.mark.parametrize("value, met", [(0.999, True), (1.001, False), (-1.001, False)])
def test_error_row_just_past_its_limit(product, value, met):
    chosen = sizer.make_design(sizer.HAND, product)
    found = _found(("tt",))
    found["tt"][6]["a3"] = dict(found["tt"][6]["a3"], zc_mv=value)
    rows = sizer.predict(product, chosen, found, sizer.limits_of(product))
    assert next(e for e in rows if e["row"].name == "error_a3")["met"] is met


@pytest.mark.parametrize("signs, sense", [((-3.5, -3.2), -1), ((3.5, 3.2), 1), ((3.5, -3.2), 0),
                                          ((-3.5, 3.2), 0)])
def test_slope_rows_carry_their_sense(product, signs, sense):
    chosen = sizer.make_design(sizer.HAND, product)
    found = _found(("tt", "ss_hot"))
    if sense == 1:
        for positions in found.values():
            for values in positions.values():
                values["b2"] = dict(values["b2"], slope=3.5)
    found["tt"][0]["b2"] = dict(found["tt"][0]["b2"], slope=signs[0])
    found["ss_hot"][6]["b2"] = dict(found["ss_hot"][6]["b2"], slope=signs[1])
    rows = sizer.predict(product, chosen, found, sizer.limits_of(product))
    entry = next(e for e in rows if e["row"].name == "slope_b2")
    assert entry["sense"] == sense
    assert entry["values"][("tt", 0)] == 3.5
    assert "sense" not in next(e for e in rows if e["row"].name == "error_b2")


@pytest.mark.parametrize("value, missed", [(0.849, []), (0.851, ["error_i2"]), (-0.851, ["error_i2"])])
def test_hard_error_rows_keep_their_margin(value, missed):
    found = _found(("tt", "ff_hot"))
    found["ff_hot"][6]["i2"] = dict(found["ff_hot"][6]["i2"], zc_mv=value)
    assert sizer._hard_errors(found, {"error": 1.0}) == missed


# INL SUM
def _inl_rows(product, error, sigma, slopes=(3.0, 3.4)):
    chosen = sizer.make_design(sizer.HAND, product)
    found = _found(("tt", "ss_hot"))
    found["ss_hot"][0]["a2"] = dict(found["ss_hot"][0]["a2"], zc_mv=error, sigma=sigma)
    found["tt"][0]["b3"] = dict(found["tt"][0]["b3"], slope=slopes[0])
    found["tt"][6]["b3"] = dict(found["tt"][6]["b3"], slope=slopes[1])
    return sizer.predict(product, chosen, found, sizer.limits_of(product))


@pytest.mark.parametrize("error, met", [(2.24, True), (2.26, False), (-2.26, False)])
def test_inl_sum_just_past_half_an_lsb(product, error, met):
    # 0.4 mV ladder, |error| + 3 x 1.2 mV folder: 6.25 mV at an error of 2.25 mV
    inl = sizer.inl_budget(_inl_rows(product, error, 1.2), product)
    assert inl["sum_mv"] == pytest.approx(0.4 + abs(error) + 3.6)
    assert inl["met"] is met
    assert inl["comparator_allowed_mv"] == pytest.approx((6.25 - inl["sum_mv"]) * 3.0)


@pytest.mark.parametrize("slopes", [(3.0, 3.4), (3.4, 3.0)])
def test_inl_refers_the_comparator_through_the_least_slope(product, slopes):
    inl = sizer.inl_budget(_inl_rows(product, 0.5, 1.0, slopes), product)
    assert inl["least_slope"] == 3.0
    assert inl["comparator_sigma_mv"] == pytest.approx((6.25 - 0.4 - 3.5) * 3.0 / 3)


def test_inl_without_rows_fails(product):
    with pytest.raises(sizer.SizerError, match="INL"):
        sizer.inl_budget([], product)


# SEARCH SCORES
@pytest.mark.parametrize("family, field, low, high", [
    ("tail", "tail_headroom", 0.049, 0.051), ("top", "top_headroom", 0.049, 0.051),
    ("bleed", "bleed_headroom", 0.049, 0.051), ("slope", "slope", 2.99, 3.01),
    ("bandwidth", "bandwidth", 29.9, 30.1), ("ends", "error_ends", 1.001, 0.999),
])
def test_family_ratio_just_past_its_target(product, family, field, low, high):
    limits = sizer.limits_of(product)
    assert _figures(**{field: low}).ratios(product, limits)[family] < 1
    assert _figures(**{field: high}).ratios(product, limits)[family] > 1


def test_sigma_targets_the_limit_over_the_sample_scatter(product):
    limits = sizer.limits_of(product)
    assert _figures(sigma=0.92).ratios(product, limits)["sigma"] == pytest.approx(1.2 / 1.3 / 0.92)


def _search(product, monkeypatch, figures):
    search = sizer.Search.__new__(sizer.Search)
    search.spec, search.models, search.factors = product, {}, {}
    search.limits, search.archive, search._seen = sizer.limits_of(product), [], {}
    monkeypatch.setattr(sizer, "quick_figures", lambda *args: figures)
    return search


@pytest.mark.parametrize("changes, hard", [
    ({"supply": 193.9}, ()), ({"supply": 194.1}, ("supply_current",)),
    ({"area": 14399.0}, ()), ({"area": 14401.0}, ("area",)),
    ({"error_hard": 0.849}, ()), ({"error_hard": 0.851}, ("error",)),
])
def test_hard_rows_just_past_their_margin(product, monkeypatch, changes, hard):
    search = _search(product, monkeypatch, _figures(**changes))
    found = search.candidate(sizer.HAND)
    assert found.hard == hard
    worst_soft = sum(w * (sizer.ROW_WEIGHT * math.log(1 / sizer.FLOOR) + math.log(sizer.CAP / sizer.FLOOR))
                     for w in sizer.WEIGHTS.values())
    assert (found.score > worst_soft) is bool(hard)
    assert (found in search.feasible()) is not hard


def test_refused_layout_is_hard_but_not_scored(product, monkeypatch):
    drawn = _search(product, monkeypatch, _figures()).candidate(sizer.HAND)
    search = _search(product, monkeypatch, _figures(layout=("pair: finger 4.39 um",)))
    refused = search.candidate(sizer.HAND)
    assert refused.hard == ("layout",)
    assert refused.score == drawn.score
    assert search.feasible() == []


def test_best_by_family_in_both_orders(product, monkeypatch):
    better = _figures(sigma=0.8, slope=2.0)
    worse = _figures(sigma=1.5, slope=2.5)
    for first, second in ((better, worse), (worse, better)):
        search = _search(product, monkeypatch, first)
        search.candidate(sizer.HAND)
        monkeypatch.setattr(sizer, "quick_figures", lambda *args, second=second: second)
        search.candidate(dataclasses.replace(sizer.HAND, tail_l=5.0))
        best = search.best_by_family()
        assert best["sigma"].figures.sigma == 0.8
        assert best["slope"].figures.slope == 2.5


# COMMAND
def test_spec_and_limits_must_share_the_supply(tmp_path, product):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "sizer_easy.limits.toml").read_text().replace("vdd = 1.5", "vdd = 1.6"))
    chosen = dataclasses.replace(product, limits_path=str(limits), corners=("tt",))
    with pytest.raises(sizer.SizerError, match="runs at 1.6 V"):
        sizer.size(chosen, str(tmp_path / "no_tables"))


def test_a_range_off_the_bench_grid_fails(product):
    with pytest.raises(sizer.SizerError, match="input_range"):
        sizer.size(dataclasses.replace(product, input_range=0.96), "build/tables")


def _size(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "gerfold", "size", *args], cwd=cwd,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("spec_text, message", [
    ("[converter]\nresolution = 6\n", "converter.input_range"),
    ("not toml [", "TOML"),
])
def test_bad_spec_writes_nothing(tmp_path, spec_text, message):
    spec_file = tmp_path / "spec.toml"
    spec_file.write_text(spec_text)
    out = tmp_path / "design.toml"
    result = _size(str(spec_file), "-o", str(out))
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_missing_tables_write_nothing(tmp_path):
    out = tmp_path / "design.toml"
    result = _size("specs/fold_slice.toml", "--tables", str(tmp_path / "none"), "-o", str(out))
    assert result.returncode == 1
    assert "make tables" in result.stderr
    assert not out.exists()


# ON THE FULL TABLES
@pytest.fixture(scope="module")
def held():
    from gerfold import tables
    try:
        return tables.load(str(TABLES))
    except tables.TableError as error:
        pytest.fail(f"{error}: the sizer's tests need make tables")


@pytest.fixture(scope="module")
def built():
    return design.load(str(ROOT / "designs" / "fold_slice.toml"))


def test_dummy_tail_step_moves_a1_and_a4_apart_as_ngspice_shows(held, built):
    # a step of the bottom dummy's tail current (its threshold by one sigma) in the budget and
    # in ngspice's small-signal run of the emitted schematic
    from gerfold import decompose
    corner = budget.corners()["tt"]
    model = budget.Slice(built, held, corner, 0)
    ours = {crossing: model.terms(crossing[0], int(crossing[1]))["shifts"]["XFA/MT0"]
            for crossing in ("a1", "a4")}
    netlist = str(ROOT / "build" / "netlist" / "fold_slice.spice")
    results, _ = decompose.run(built, netlist, netlist, ["tt"], [0], 1, crossings=["a1", "a4"])
    theirs = {crossing: results[0][2][crossing]["shift:XFA/MT0"] for crossing in ("a1", "a4")}
    assert ours["a1"] * ours["a4"] < 0
    assert theirs["a1"] * theirs["a4"] < 0
    for crossing in ("a1", "a4"):
        assert ours[crossing] == pytest.approx(theirs[crossing], rel=0.25), crossing


def test_quick_model_follows_the_full_one_away_from_its_calibration(held, built, product):
    # calibrated at the hand sizes, held to the full slice model at the sized design
    corners = [budget.corners()[name] for name in ("tt", "ss_hot", "ff_hot")]
    factors = sizer.calibrate(sizer.make_design(sizer.HAND, product), held, str(TABLES), corners,
                              product, jobs=1)
    models = {corner.name: sizer.Quick(held, corner, product) for corner in corners}
    quick = sizer.quick_figures(built, models, factors, product)
    found = sizer.full(built, str(TABLES), corners, crossings=("a2", "i2", "a3", "i3"), jobs=1)
    slope = min(abs(v[c]["slope"]) for p in found.values() for v in p.values() for c in ("a2", "i2"))
    sigma = max(v["a2"]["sigma"] for p in found.values() for v in p.values())
    bandwidth = min(v[c]["bw_mhz"] for p in found.values() for v in p.values()
                    for c in ("a2", "i2", "a3", "i3"))
    supply = max(v["supply_ua"] for p in found.values() for v in p.values())
    error = max(abs(v[c]["zc_mv"]) for p in found.values() for v in p.values() for c in ("a2", "a3"))
    assert quick.slope == pytest.approx(slope, rel=0.25)
    assert quick.sigma == pytest.approx(sigma, rel=0.25)
    assert quick.bandwidth == pytest.approx(bandwidth, rel=0.25)
    assert quick.supply == pytest.approx(supply, rel=0.05)
    assert quick.error_hard == pytest.approx(error, abs=0.25)


def test_infeasible_spec_names_the_rows_and_their_best_figures(tmp_path):
    out = tmp_path / "design.toml"
    result = _size("tests/cases/spec_infeasible.toml", "-o", str(out))
    assert result.returncode == 1, result.stderr
    assert not out.exists()
    lines = result.stdout.splitlines()
    missed = [line.split()[1] for line in lines if line.startswith("row ") and " MISS " in line]
    assert "sigma_a2" in missed and "bandwidth_i2" in missed
    assert not set(sizer.HARD) & set(missed)
    assert any(line.startswith("best sigma") for line in lines)
    assert any(line.startswith("front ") for line in lines)
    assert any(line.startswith("inl: the sizing misses 6.25 mV by") for line in lines)
    assert "nothing written" in result.stdout


def test_easy_spec_meets_every_row(tmp_path):
    out = tmp_path / "design.toml"
    result = _size("tests/cases/spec_easy.toml", "--compromise", "-o", str(out))
    assert result.returncode == 0, result.stderr
    with open(out, "rb") as handle:
        written = tomllib.load(handle)
    rows = written["predicted"]
    assert len(rows) == 50
    missed = [name for name, entry in rows.items() if not entry["met"]]
    assert missed == []
    # the INL sum is the sizer's own refusal, not a row; this topology misses it
    assert written["sizing"]["misses"] == (["inl"] if not written["inl"]["met"] else [])
    assert written["inl"]["sum_mv"] > 0
    design.load(str(out))
