import re
import tomllib
from pathlib import Path

import pytest

from gerfold import benches, budget, check, design, sizer, spec as specs

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "fold_slice.toml"
SCHEMATIC = "build/netlist/fold_slice.spice"
TABLES = str(ROOT / "build" / "tables")
POINT = ("tt", 0)


@pytest.fixture(scope="module")
def chosen_spec():
    return specs.load(str(ROOT / "specs" / "fold_slice.toml"))


@pytest.fixture(scope="module")
def chosen():
    return design.load(str(DESIGN))


def strings(p, n, output="a", found=1):
    """A simulated crossing whose load strings carry p and n volts below VDD."""
    pin_p, pin_n = (pin.lower() for pin in benches.OUTPUTS[output])
    return {"found": found, f"v:R({pin_p},vdd)": -p, f"v:R({pin_n},vdd)": -n}


def prediction(values, crossing="a2"):
    return check.Prediction(f"drop_{crossing}", "drop", crossing, None, None, values)


# RULES
@pytest.mark.parametrize("factor, ok", [(1.24, True), (0.76, True), (1.26, False), (0.74, False)])
def test_a_drop_agrees_within_a_quarter_either_way(factor, ok):
    found = {"drop_a2": prediction({POINT: 430.0 * factor})}
    [line] = check.compare(found, {POINT: {"a2": strings(0.425, 0.435)}})
    assert line.simulated == pytest.approx(430.0)
    assert line.ok is ok
    assert line.figure == "drop_a2" and line.point == "tt slice_pos 0"


def test_the_drop_is_read_from_the_load_strings_of_its_own_output():
    found = {"drop_b3": prediction({POINT: 400.0}, "b3")}
    runs = {POINT: {"b3": {**strings(0.9, 0.9, "a"), **strings(0.39, 0.41, "b")}}}
    [line] = check.compare(found, runs)
    assert line.simulated == pytest.approx(400.0) and line.ok


@pytest.mark.parametrize("row", [strings(0.43, 0.43, found=0),
                                 {"found": 1, "v:R(outa_p,vdd)": -0.43}])
def test_a_drop_without_its_crossing_or_its_strings_is_a_miss(row):
    [line] = check.compare({"drop_a2": prediction({POINT: 430.0})}, {POINT: {"a2": row}})
    assert not line.ok and line.simulated is None


# THE DESIGN FILE'S TABLES
def synthetic(chosen_spec, drop=430.0):
    return {(corner, position): {crossing: {"drop_mv": drop + position, "bleed_share": 1.2}
                                 for crossing in sizer.DROP_CROSSINGS}
            for corner in chosen_spec.corners for position in sizer.DROP_POSITIONS}


def with_drops(tmp_path, chosen_spec, edit=lambda text: text):
    text = DESIGN.read_text()
    text = text.split("# load drop at each direct crossing")[0].rstrip() + "\n\n"
    text += "\n".join(sizer.drop_tables(synthetic(chosen_spec), chosen_spec.corners)) + "\n"
    path = tmp_path / "design.toml"
    path.write_text(edit(text))
    return str(path)


def test_the_written_drops_read_back_at_every_corner_and_position(tmp_path, chosen_spec):
    path = with_drops(tmp_path, chosen_spec)
    found = check.drops(path, chosen_spec)
    assert sorted(found) == sorted(f"drop_{c}" for c in ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4"))
    assert found["drop_b4"].values[("ss_hot", 6)] == 436.0
    assert len(found["drop_a1"].values) == 2 * len(chosen_spec.corners)
    with open(path, "rb") as handle:
        assert tomllib.load(handle)["predicted_drop"]["a3"]["tt_bleed"] == [1.2, 1.2]
    # the rows' own predictions are untouched by the new tables
    assert "drop_a1" not in check.predictions(path, chosen_spec)


def _in_table(crossing, pattern, replacement):
    def edit(text):
        head = f"[predicted_drop.{crossing}]"
        before, after = text.split(head)
        return before + head + re.sub(pattern, replacement, after, count=1)
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"\[predicted_drop\.", "[unused_drop.", text), "no predicted load drops"),
    (lambda text: text.replace("[predicted_drop.b3]", "[unused_drop.b3]"), "no predicted load drop at b3"),
    (_in_table("a2", r"\nss_hot = \[[^\]]*\]", ""), "predicted_drop.a2 has no figure at ss_hot"),
    (_in_table("a3", r"\ntt = \[[^\]]*\]", '\ntt = ["x", 430.0]'), "not a number"),
    (_in_table("a4", r"\ntt = \[[^\]]*\]", "\ntt = [nan, 430.0]"), "not a number"),
    (_in_table("b1", r"\ntt = \[[^\]]*\]", "\ntt = [430.0]"), "2 figures, one a slice position, belong"),
    (_in_table("b2", r"\ntt = \[[^\]]*\]", '\ntt = "430"'), "2 figures, one a slice position, belong"),
])
def test_a_missing_or_garbled_drop_table_fails(tmp_path, chosen_spec, edit, message):
    path = with_drops(tmp_path, chosen_spec, edit)
    with pytest.raises(check.CheckError, match=re.escape(message)):
        check.drops(path, chosen_spec)


# THE BUDGET'S FIGURE BY HAND
@pytest.fixture(scope="module")
def tt_drops(chosen):
    corner = budget.corners(str(ROOT / budget.LIMITS))["tt"]
    measured = sizer.full(chosen, TABLES, [corner], positions=(0,), crossings=sizer.DROP_CROSSINGS,
                          supply=False, jobs=1)
    return sizer.drops_of(measured)[POINT]


def test_the_drop_at_tt_is_two_and_a_half_tails_less_the_bleed(tt_drops):
    with open(DESIGN, "rb") as handle:
        sized = tomllib.load(handle)["sizing"]
    # By hand, (2.5 - b) I R_L from the design file's figures at tt is 416 mV for 1.2, 10.39 uA
    # and 30.8 kOhm. The budget gives 1 to 5 % more, rising with the fold, because the tails
    # carry more current as their drains rise with VIN.
    hand = (2.5 - sized["bleed_ratio"]) * sized["tail_current_a"] * sized["r_load_ohm"] * 1000
    for crossing, found in tt_drops.items():
        assert found["drop_mv"] == pytest.approx(hand, rel=0.05), crossing
        assert found["bleed_share"] == pytest.approx(sized["bleed_ratio"], rel=0.03), crossing


def test_a_budget_drop_agrees_with_ngspice_on_the_emitted_netlist(tmp_path, chosen, chosen_spec, tt_drops):
    drops = {point: tt_drops for point in ((corner, position) for corner in chosen_spec.corners
                                             for position in sizer.DROP_POSITIONS)}
    path = tmp_path / "design.toml"
    text = DESIGN.read_text().split("# load drop at each direct crossing")[0].rstrip() + "\n\n"
    path.write_text(text + "\n".join(sizer.drop_tables(drops, chosen_spec.corners)) + "\n")
    lines = check.run(chosen, chosen_spec, str(path), str(ROOT / SCHEMATIC), ["tt"], [0], ["a2"], 1)
    [line] = [line for line in lines if line.figure == "drop_a2"]
    assert line.ok, line.text()
    assert line.simulated == pytest.approx(tt_drops["a2"]["drop_mv"], rel=0.05)
