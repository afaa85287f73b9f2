import dataclasses
import json
import os
import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from cases import area_record
from gerfold import area, design
from layout import build, cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SLICE = ROOT / "tests" / "cases" / "first_slice.toml"


@pytest.fixture(scope="module")
def chosen():
    return design.load(SLICE)


def _with(chosen, field, **changes):
    return dataclasses.replace(chosen, **{field: dataclasses.replace(getattr(chosen, field), **changes)})


# RECORDED LAYOUTS

RECORDS = [
    ("area_fold_slice.json", 0.01, 0.02),
    ("area_first_slice.json", 0.01, 0.02),
    ("area_devices.json", 0.03, 0.05),
    ("area_tall_tails.json", 0.03, 0.05),
    ("area_resistors.json", 0.03, 0.05),
]


@pytest.mark.parametrize("name, total, block", RECORDS)
def test_recorded_layout(name, total, block):
    record = json.loads((CASES / name).read_text())
    assert record["generated"].startswith("by tests/cases/area_record.py")
    model = area.area(ROOT / record["design"])
    built_width, built_height = record["size"]
    assert model.cell == record["cell"]
    assert model.area == pytest.approx(built_width * built_height, rel=total)

    sizes = {size.cell: size for size in area.blocks(ROOT / record["design"]).values()}
    assert sorted(sizes) == sorted(record["blocks"])
    for cell, (width, height) in record["blocks"].items():
        assert sizes[cell].width == pytest.approx(width, rel=block), cell
        assert sizes[cell].height == pytest.approx(height, rel=block), cell


def test_record_rejects_unreadable_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        area_record.measure(str(garbled))
    with pytest.raises(RuntimeError):
        area_record.measure(str(tmp_path / "missing.gds"))


def test_record_rejects_empty_top(tmp_path):
    layout = db.Layout()
    layout.create_cell("fold_slice")
    empty = tmp_path / "empty.gds"
    layout.write(str(empty))
    with pytest.raises(SystemExit, match="places no blocks"):
        area_record.measure(str(empty))


# PLACEMENT

class _Cell:
    def __init__(self, width, height):
        self.box = db.Box(0, 0, width, height)

    def bbox(self):
        return self.box


class _Block:
    def __init__(self, width, height):
        self.cell = _Cell(width, height)
        self.pins = {}


def _build_place(chosen, sizes):
    """build.pieces on stand-in blocks of the given sizes; returns the names and the pieces."""
    stand_ins = {cell: [(_Block(*sizes[name]), {}) for name in names]
                 for cell, names in (("ladder", ["XLAD_0"]), ("folder", ["XFA_0", "XFA_1"]),
                                     ("interpolator", ["XINT_0"]), ("bias", ["XBIAS_0"]))}
    found = build.pieces(chosen, stand_ins)
    return [name for name, _, _ in found], found


def test_block_names_follow_build(chosen):
    sizes = {name: (1000, 1000) for name in area.blocks(chosen)}
    names, _ = _build_place(chosen, sizes)
    assert names == list(area.blocks(chosen))


def test_place_matches_build(chosen):
    names = list(area.blocks(chosen))
    generator = random.Random(7)
    for _ in range(25):
        sizes = {name: (generator.randrange(5, 300) * 1000, generator.randrange(5, 100) * 1000)
                 for name in names}
        # both folders place the same two blocks
        sizes["XFB_0"], sizes["XFB_1"] = sizes["XFA_0"], sizes["XFA_1"]
        order, found = _build_place(chosen, sizes)
        _, expected = build.place(found)
        assert area.place([sizes[name] for name in order]) == expected


def test_place_aspect_limit():
    # one row of the two blocks is exactly 2.5 times as wide as high and ties with the
    # stack of two, so the single row is kept; just past the limit the stack is taken
    assert area.place([(4000, 4000), (4000, 4000)]) == (10000, 4000)
    assert area.place([(4000, 3995), (4000, 3995)]) == (4000, 9990)


def test_place_least_area_in_both_orders():
    small, large = (20000, 8000), (30000, 12000)
    assert area.place([small, large]) == area.place([large, small]) == (30000, 22000)


def test_place_refuses_elongated_blocks(chosen):
    sizes = {name: (100000, 1000) for name in area.blocks(chosen)}
    order, found = _build_place(chosen, sizes)
    # build.place has no split to return and fails on it
    with pytest.raises(TypeError):
        build.place(found)
    with pytest.raises(area.AreaError, match="aspect ratio within 2.5"):
        area.place([sizes[name] for name in order])


# REFUSED DESIGNS

@pytest.mark.parametrize("field", ["pair", "bleed"])
def test_odd_finger_count_refused(chosen, field):
    even = _with(chosen, field, nf=8)
    assert area.area(even).area > 0
    with pytest.raises(area.AreaError, match=f"the {field} devices need an even finger count, not 9"):
        area.area(_with(chosen, field, nf=9))


@pytest.mark.parametrize("field", ["nsink", "pref", "amp_in", "amp_load", "amp_tail", "amp_ref"])
def test_bias_fingers_refused(chosen, field):
    with pytest.raises(area.AreaError, match=f"{field} has nf 2"):
        area.blocks(_with(chosen, field, nf=2))


def test_bias_grows_with_string_units(chosen):
    widths = [area.blocks(dataclasses.replace(chosen, bias_units=units))["XBIAS_0"].width
              for units in (20, 40, 41, 80)]
    assert widths == sorted(widths) and widths[0] < widths[-1]


def test_missing_or_garbled_design(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        area.area(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        area.area(garbled)


# MONOTONE IN THE SIZES

def _grows(designs):
    areas = [area.area(d).area for d in designs]
    assert all(b >= a for a, b in zip(areas, areas[1:])), areas
    assert areas[-1] > areas[0]


def test_area_grows_with_pair_width(chosen):
    _grows([_with(chosen, "pair", w=40 + 2.5 * k) for k in range(30)])


def test_area_grows_with_tail_length(chosen):
    _grows([_with(chosen, "tail", l=1 + 0.5 * k) for k in range(30)])


def test_area_grows_with_load_units(chosen):
    _grows([dataclasses.replace(chosen, load_units=units) for units in range(4, 40)])


def test_magic_grid_rounds_halves_up():
    assert cells.grid(2.0225) == 2025
    assert cells.grid(2.02249) == 2020


# KIT RULES

def _procedure(text, name):
    start = text.index(f"proc sky130::{name} ")
    end = text.index("\nproc ", start + 1)
    return text[start:end]


def _setting(body, key):
    found = re.findall(rf"^\s*{key}\s+(-?[0-9.]+)", body, re.MULTILINE)
    assert found, key
    return round(float(found[-1]) * 1000)


def test_generator_rules_match_kit():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the generator rules can't be read from the kit"
    magic = Path(pdk) / "sky130A" / "libs.tech" / "magic"
    tcl = (magic / "sky130A.tcl").read_text()
    rules = dict(re.findall(r"dict set ruleset (\w+)\s+([0-9.]+)", tcl))
    assert round(float(rules["contact_size"]) * 1000) == cells.CONTACT
    assert round(float(rules["diff_surround"]) * 1000) == cells.DIFF_SURROUND
    assert round(float(rules["poly_surround"]) * 1000) == cells.POLY_SURROUND
    assert round(float(rules["gate_to_diffcont"]) * 1000) == cells.GATE_TO_DIFFCONT
    assert round(float(rules["gate_to_polycont"]) * 1000) == cells.GATE_TO_POLYCONT["n"]
    assert round(float(rules["sub_surround"]) * 1000) == cells.SUB_SURROUND

    pfet = _procedure(tcl, "sky130_fd_pr__pfet_01v8_draw")
    assert _setting(pfet, "gate_to_polycont") == cells.GATE_TO_POLYCONT["p"]
    for name in ("sky130_fd_pr__nfet_01v8_draw", "sky130_fd_pr__nfet_01v8_lvt_draw",
                 "sky130_fd_pr__pfet_01v8_draw"):
        body = _procedure(tcl, name)
        assert _setting(body, "min_effl") == cells.MIN_EFFL
    for model in design.RESISTORS:
        body = _procedure(tcl, f"{model}_draw")
        assert _setting(body, "l_delta") == cells.L_DELTA
        assert _setting(body, "res_to_endcont") == cells.RES_TO_ENDCONT
        assert _setting(body, "end_contact_size") == cells.END_CONTACT

    tech = (magic / "sky130A.tech").read_text()
    gds = tech[tech.index("style gdsii"):tech.index("style drc")]
    assert re.search(r"gridlimit 5\b", gds)
    assert re.search(r"layer NPC pc\s+squares-grid 0 170 170\s+grow 100\b", gds)
    assert re.search(r"bloat-or allnactivenontap \* 125 ", gds)
    assert re.search(r"bloat-or allpactivenontap \* 125 ", gds)
