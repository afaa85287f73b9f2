import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gerfold import design
from layout import bias, limits

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "limits_base.toml"
JOBS = min(4, len(os.sched_getaffinity(0)))

# name: (edits of the base design, the start of the refusal or None where it is drawn)
# The base has 4.98 um pair and tail fingers, an 11.55 um bleed finger and 4.58 um units.
CASES = {
    "pair_finger_low_inside": ({"pair.w": 44.0, "tail.w": 17.6}, None),
    "pair_finger_low_past": ({"pair.w": 43.9, "tail.w": 17.56}, "pair: finger 4.39 um is below 4.40 um"),
    "pair_finger_high_inside": ({"pair.w": 86.1, "tail.w": 34.44}, None),
    "pair_finger_high_past": ({"pair.w": 86.2, "tail.w": 34.48}, "pair: finger 8.62 um is above 8.61 um"),
    "pair_nf_two": ({"pair.w": 9.96, "pair.nf": 2}, None),
    "pair_nf_odd": ({"pair.w": 44.82, "pair.nf": 9}, "pair: nf 9 is odd"),
    "tail_finger_wide_inside": ({}, None),
    "tail_finger_wide_past": ({"tail.w": 19.96}, "tail: finger 4.99 um is wider than the pair finger 4.98 um"),
    "tail_finger_narrow_inside": ({"tail.w": 15.44}, None),
    "tail_finger_narrow_past": ({"tail.w": 15.4}, "tail: finger 3.85 um is more than 1.12 um narrower"),
    "bleed_finger_low_inside": ({"bleed.w": 8.64}, None),
    "bleed_finger_low_past": ({"bleed.w": 8.6}, "bleed: finger 2.15 um is below 2.16 um"),
    "bleed_finger_high_inside": ({"bleed.w": 111.56}, None),
    "bleed_finger_high_past": ({"bleed.w": 111.6}, "bleed: finger 27.9 um is above 27.89 um"),
    "bleed_nf_odd": ({"bleed.w": 57.75, "bleed.nf": 5}, "bleed: nf 5 is odd"),
    "pair_l_inside": ({"pair.l": 0.56}, None),
    "pair_l_past": ({"pair.l": 0.55}, "pair: L 0.55 um is below 0.56 um"),
    "tail_l_inside": ({"tail.l": 0.56}, None),
    "tail_l_past": ({"tail.l": 0.55}, "tail: L 0.55 um is below 0.56 um"),
    "bleed_l_inside": ({"bleed.l": 0.56}, None),
    "bleed_l_past": ({"bleed.l": 0.55}, "bleed: L 0.55 um is below 0.56 um"),
    "pref_l_inside": ({"bias.pref.l": 0.56}, None),
    "pref_l_past": ({"bias.pref.l": 0.55}, "bias.pref: L 0.55 um is below 0.56 um"),
    "amp_load_l_inside": ({"bias.amp_load.l": 0.56}, None),
    "amp_load_l_past": ({"bias.amp_load.l": 0.55}, "bias.amp_load: L 0.55 um is below 0.56 um"),
    "amp_in_l_inside": ({"bias.amp_in.l": 0.42}, None),
    "amp_in_l_past": ({"bias.amp_in.l": 0.41}, "bias.amp_in: L 0.41 um is below 0.42 um"),
    "nsink_l_inside": ({"bias.nsink.l": 0.54}, None),
    "nsink_l_past": ({"bias.nsink.l": 0.53}, "bias.nsink: L 0.53 um is below 0.54 um"),
    "amp_ref_l_inside": ({"bias.amp_ref.l": 0.18}, None),
    "amp_ref_l_past": ({"bias.amp_ref.l": 0.17}, "bias.amp_ref: L 0.17 um is below 0.18 um"),
    "pref_w_inside": ({"bias.pref.w": 4.32}, None),
    "pref_w_past": ({"bias.pref.w": 4.31}, "bias.pref: W 4.31 um is below 4.32 um"),
    "amp_load_w_inside": ({"bias.amp_load.w": 4.32}, None),
    "amp_load_w_past": ({"bias.amp_load.w": 4.31}, "bias.amp_load: W 4.31 um is below 4.32 um"),
    "amp_in_w_inside": ({"bias.amp_in.w": 4.32}, None),
    "amp_in_w_past": ({"bias.amp_in.w": 4.31}, "bias.amp_in: W 4.31 um is below 4.32 um"),
    "nsink_w_inside": ({"bias.nsink.w": 1.43}, None),
    "nsink_w_past": ({"bias.nsink.w": 1.42}, "bias.nsink: W 1.42 um is below 1.43 um"),
    "bias_nf_past": ({"bias.amp_tail.w": 4.0, "bias.amp_tail.nf": 2}, "bias.amp_tail: nf 2"),
    "unit_l_inside": ({"unit_resistor.l": 2.0}, None),
    "unit_l_past": ({"unit_resistor.l": 1.9}, "unit_resistor: L 1.9 um leaves the bias string 0.025 um short"),
    "unit_l_wide_pref_inside": ({"bias.pref.w": 12.0, "unit_resistor.l": 2.2}, None),
    "unit_l_wide_pref_past": ({"bias.pref.w": 12.0, "unit_resistor.l": 2.0},
                              "unit_resistor: L 2 um leaves the bias string 0.150 um short"),
    "amp_tail_l_long": ({"bias.amp_tail.l": 7.0},
                        "unit_resistor: L 4.58 um leaves the bias string 0.185 um short"),
    # the random draw at review: every tail 1.25 times wider with the committed pair
    "draw_wide_tails": ({"tail.w": 24.9}, "tail: finger 6.225 um is wider than the pair finger 4.98 um"),
}
INSIDE = sorted(name for name, (_, refused) in CASES.items() if refused is None)
PAST = sorted(name for name, (_, refused) in CASES.items() if refused is not None)


def edited(text, changes):
    """The design text with key = value set in the named tables."""
    lines = text.splitlines()
    for dotted, value in changes.items():
        table, key = dotted.rsplit(".", 1)
        current, found = None, False
        for index, line in enumerate(lines):
            heading = re.match(r"^\[(.+)\]\s*$", line)
            if heading:
                current = heading.group(1)
            elif current == table and re.match(rf"^{key}\s*=", line):
                lines[index] = f"{key} = {value!r}"
                found = True
                break
        assert found, dotted
    return "\n".join(lines) + "\n"


def write_case(folder, name):
    path = Path(folder) / f"{name}.toml"
    path.write_text(edited(BASE.read_text(), CASES[name][0]))
    return path


def run(*command, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", *command], cwd=cwd, capture_output=True,
                          text=True, timeout=600)


def build(folder, path):
    """The layout generator on one design; returns its result and the two GDS paths."""
    gds, bias_gds = Path(folder) / "fold_slice.gds", Path(folder) / "bias.gds"
    result = run("layout.build", str(path), str(gds), "--bias", str(bias_gds),
                 "--devices", str(Path(folder) / "devices"))
    return result, gds, bias_gds


# DRAWN JUST INSIDE

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("limits")

    def one(name):
        folder = root / name
        folder.mkdir()
        result, gds, _ = build(folder, write_case(folder, name))
        checked = run("layout.check", str(gds)) if result.returncode == 0 else None
        return name, (result, gds, checked)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, INSIDE))


@pytest.mark.parametrize("name", INSIDE)
def test_just_inside_is_drawn_and_passes_the_layout_check(drawn, name):
    result, gds, checked = drawn[name]
    assert result.returncode == 0, result.stderr
    assert gds.exists()
    assert checked.returncode == 0, checked.stdout[-2000:]


# REFUSED JUST PAST

@pytest.mark.parametrize("name", PAST)
def test_just_past_is_refused_and_leaves_no_gds(tmp_path, name):
    path = write_case(tmp_path, name)
    problems = limits.check(design.load(path))
    assert any(problem.startswith(CASES[name][1]) for problem in problems), problems

    result, gds, bias_gds = build(tmp_path, path)
    assert result.returncode != 0
    assert CASES[name][1] in result.stderr
    assert "not drawn" in result.stderr
    assert not gds.exists() and not bias_gds.exists()
    assert not (tmp_path / "devices").exists() or not any((tmp_path / "devices").iterdir())


def test_make_layout_names_both_fingers_of_the_draw(tmp_path):
    path = write_case(tmp_path, "draw_wide_tails")
    result = subprocess.run(["make", "layout", f"DESIGN={path}", f"BUILD={tmp_path}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "tail: finger 6.225 um" in result.stderr and "pair finger 4.98 um" in result.stderr
    assert not (tmp_path / "gds").exists()


def test_refusal_removes_an_older_layout(tmp_path):
    gds, bias_gds = tmp_path / "fold_slice.gds", tmp_path / "bias.gds"
    for path in (gds, bias_gds):
        path.write_bytes(b"an older layout")
    result, _, _ = build(tmp_path, write_case(tmp_path, "pair_l_past"))
    assert result.returncode != 0
    assert not gds.exists() and not bias_gds.exists()


def test_every_problem_is_named_at_once(tmp_path):
    path = tmp_path / "three.toml"
    path.write_text(edited(BASE.read_text(), {"pair.l": 0.5, "bleed.w": 8.0, "unit_resistor.l": 1.9}))
    problems = limits.check(design.load(path))
    assert [problem.split(":")[0] for problem in problems] == ["bleed", "pair", "unit_resistor"]


@pytest.mark.parametrize("text, message", [
    (None, "no such design file"),
    ("kit = \n", "not valid TOML"),
    ("kit = \"sky130A\"\ncell = \"fold_slice\"\n", "supply: missing"),
])
def test_missing_or_garbled_design_is_not_drawn(tmp_path, text, message):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    result, gds, bias_gds = build(tmp_path, path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not gds.exists() and not bias_gds.exists()


# THE BIAS BLOCK'S PLAN

def _with(chosen, field, **changes):
    return dataclasses.replace(chosen, **{field: dataclasses.replace(getattr(chosen, field), **changes)})


@pytest.fixture(scope="module")
def base():
    return design.load(BASE)


@pytest.mark.parametrize("name, changes", [
    ("string sets the height", {}),
    ("PMOS row sets the height", {"pref": {"w": 12.0}, "unit_l": 2.2}),
    ("NMOS ring sets the height", {"nsink": {"w": 12.0}, "unit_l": 10.0}),
    ("short MNT", {"amp_tail": {"l": 0.15}}),
    ("long MNT", {"amp_tail": {"l": 6.0}}),
])
def test_bias_plan_follows_the_drawn_block(tmp_path, base, name, changes):
    chosen = base
    for field, value in changes.items():
        chosen = _with(chosen, field, **value) if isinstance(value, dict) else \
            dataclasses.replace(chosen, **{field: value})
    turned, rows = [], []
    original_turned, original_row = bias.Turned.__init__, bias.Row.__init__

    def keep_turned(self, *args):
        original_turned(self, *args)
        turned.append(self)

    def keep_row(self, *args):
        original_row(self, *args)
        rows.append(self)

    plan = bias.plan(chosen)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        bias.Turned.__init__, bias.Row.__init__ = keep_turned, keep_row
        block = bias.bias_block(layout, chosen, str(tmp_path))
    finally:
        bias.Turned.__init__, bias.Row.__init__ = original_turned, original_row
    mns = next(row for row in rows if row.cell.name.startswith("bias_sink") and row.y > plan.centre)
    assert block.cell.bbox().height() == plan.height
    assert turned[0].strips[0].center().y == plan.tail_strip
    assert mns.top_pads[0].center().y == plan.nbias_pad


def test_taller_terms_in_both_orders(base):
    # the PMOS row and the string each set the height when it is the taller
    tall_pmos = bias.plan(dataclasses.replace(_with(base, "pref", w=12.0), unit_l=2.2))
    tall_string = bias.plan(dataclasses.replace(_with(base, "pref", w=4.32), unit_l=10.0))
    assert tall_pmos.height == 14970
    assert tall_string.height > tall_pmos.height
    assert tall_string.centre == tall_string.height // 2
