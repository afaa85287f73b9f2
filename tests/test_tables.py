import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gerfold import cli, tables

CASES = Path(__file__).parent / "cases" / "tables"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
POLY = "sky130_fd_pr__res_high_po_0p69"


@pytest.fixture(scope="module")
def held():
    return tables.load(str(CASES))


@pytest.fixture(scope="module")
def lvt(held):
    return held.mos(LVT, "tt")


def index(axis, value):
    return int(np.argmin(np.abs(axis - value)))


def stored(table, quantity, vgs, vds, vsb, l):
    point = (index(table.vgs, vgs), index(table.vds, vds), index(table.vsb, vsb), index(table.l, l))
    return table.data[quantity][point]


# GRID POINTS AND INTERPOLATION
def test_grid_points_give_the_stored_values(lvt):
    for quantity in tables.QUANTITIES:
        assert lvt.at(quantity, 0.6, 0.5, 0.2, 2.0) == pytest.approx(
            stored(lvt, quantity, 0.6, 0.5, 0.2, 2.0), rel=1e-12)
    assert lvt.at("vth", 0.0, 1.5, 0.4, 8.0) == stored(lvt, "vth", 0.0, 1.5, 0.4, 8.0)
    assert lvt.at("id_w", 1.5, 0.0, 0.0, 0.35) == 0.0


def test_between_points_lies_between_the_neighbours(lvt):
    cases = [((0.625, 0.5, 0.2, 2.0), (0.6, 0.5, 0.2, 2.0), (0.65, 0.5, 0.2, 2.0)),
             ((0.6, 0.375, 0.2, 2.0), (0.6, 0.25, 0.2, 2.0), (0.6, 0.5, 0.2, 2.0)),
             ((0.6, 0.5, 0.1, 2.0), (0.6, 0.5, 0.0, 2.0), (0.6, 0.5, 0.2, 2.0)),
             ((0.6, 0.5, 0.2, 4.0), (0.6, 0.5, 0.2, 2.0), (0.6, 0.5, 0.2, 8.0))]
    for quantity in ("id_w", "gm_id", "gds_id", "vth", "cgg_w", "cdd_w"):
        for middle, low, high in cases:
            value = lvt.at(quantity, *middle)
            ends = sorted((stored(lvt, quantity, *low), stored(lvt, quantity, *high)))
            assert ends[0] < value < ends[1], (quantity, middle)


def test_id_w_is_interpolated_in_log_across_vgs(lvt):
    low = stored(lvt, "id_w", 0.3, 0.5, 0.0, 2.0)
    high = stored(lvt, "id_w", 0.35, 0.5, 0.0, 2.0)
    assert lvt.at("id_w", 0.325, 0.5, 0.0, 2.0) == pytest.approx(math.sqrt(low * high), rel=1e-9)


def test_ratios_are_not_held_at_zero_vds(lvt):
    with pytest.raises(tables.TableError, match="not defined at VDS = 0"):
        lvt.at("gm_id", 0.6, 0.0, 0.0, 2.0)
    with pytest.raises(tables.TableError, match="not defined"):
        lvt.at("gds_id", 0.6, 0.05, 0.0, 2.0)


# HAND CHECK
def test_one_point_against_an_ngspice_op(lvt, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = tables._preamble("one point of nfet_01v8_lvt at tt", tables.CORNERS["tt"])
    lines += ["XM1 d g 0 b sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
              "VG g 0 0.6", "VD d 0 0.5", "VB b 0 -0.2",
              ".control", "set num_threads=1", "op",
              "print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]",
              ".endc", ".end"]
    (tmp_path / "op.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(Path(tables.kit_root()) / "spinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = dict(re.findall(r"\[(id|gm)\] = (\S+)", result.stdout))
    assert set(found) == {"id", "gm"}, result.stdout + result.stderr
    current, gm = float(found["id"]), float(found["gm"])
    assert lvt.at("id_w", 0.6, 0.5, 0.2, 2.0) == pytest.approx(current / 5, rel=0.01)
    assert lvt.at("gm_id", 0.6, 0.5, 0.2, 2.0) == pytest.approx(gm / current, rel=0.01)


def test_moderate_inversion_at_the_slice_current_density(lvt):
    for vsb in (0.0, 0.2):
        assert 15 < lvt.gm_id_for(1.4e-7, vds=0.5, vsb=vsb, l=2.0) < 30


# INVERSION
def test_vgs_for_inverts_at(lvt):
    low, high = 1.4e-7, 2.5e-6
    for first, second in ((low, high), (high, low)):
        vgs_first = lvt.vgs_for(first, 0.5, 0.2, 2.0)
        vgs_second = lvt.vgs_for(second, 0.5, 0.2, 2.0)
        assert (vgs_first < vgs_second) == (first < second)
        assert lvt.at("id_w", vgs_first, 0.5, 0.2, 2.0) == pytest.approx(first, rel=1e-9)
        assert lvt.at("id_w", vgs_second, 0.5, 0.2, 2.0) == pytest.approx(second, rel=1e-9)


def test_vgs_for_from_a_start_agrees_with_the_whole_curve(lvt):
    for start in (0.3, 0.5, 0.9):
        assert lvt.vgs_for(1.4e-7, 0.5, 0.2, 2.0, start) == pytest.approx(
            lvt.vgs_for(1.4e-7, 0.5, 0.2, 2.0), abs=1e-6)


def test_vgs_for_from_a_start_off_the_current_range(lvt):
    top = stored(lvt, "id_w", 1.5, 0.5, 0.2, 2.0)
    with pytest.raises(tables.TableError, match="outside the table"):
        lvt.vgs_for(top * 1.1, 0.5, 0.2, 2.0, 1.4)
    with pytest.raises(tables.TableError, match="not a positive current density"):
        lvt.vgs_for(0.0, 0.5, 0.2, 2.0, 0.5)


def test_vgs_for_off_the_current_range(lvt):
    top = stored(lvt, "id_w", 1.5, 0.5, 0.2, 2.0)
    assert lvt.vgs_for(top, 0.5, 0.2, 2.0) == pytest.approx(1.5)
    with pytest.raises(tables.TableError, match="outside"):
        lvt.vgs_for(top * 1.001, 0.5, 0.2, 2.0)
    with pytest.raises(tables.TableError, match="does not rise"):
        lvt.vgs_for(1e-6, 0.0, 0.2, 2.0)


# RESISTORS
def test_resistor_unit(held):
    unit = held.resistor(POLY, "tt")
    assert unit.temp == 27
    assert unit.unit(4.2) == pytest.approx(unit.head + unit.body(4.2))
    # rbody is rsh (L + 0.247) / W in the kit's model, so the body is a straight line in L
    slope = (unit.body(16.0) - unit.body(2.0)) / 14.0
    assert unit.body(4.2) == pytest.approx(unit.body(2.0) + 2.2 * slope, rel=1e-6)
    assert 1500 < unit.unit(4.2) < 3500
    assert 0.1e-15 < unit.cap(4.2) < 2e-15
    assert held.resistor(POLY, "tt", temp=85).body(4.2) > unit.body(4.2) > \
        held.resistor(POLY, "tt", temp=0).body(4.2)
    assert held.resistor(POLY, "tt", temp=85).head == unit.head


# LOADING
def test_load_shares_the_tables_until_the_manifest_changes(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASES, folder)
    first = tables.load(str(folder))
    assert tables.load(str(folder)) is first
    manifest = folder / "manifest.json"
    manifest.write_text(manifest.read_text().replace('"jobs"', '"jobs" ', 1))
    assert tables.load(str(folder)) is not first


# ERRORS
def test_missing_folder(tmp_path):
    with pytest.raises(tables.TableError, match="run make tables"):
        tables.load(str(tmp_path / "nothing"))
    with pytest.raises(tables.TableError, match="no manifest"):
        tables.load(str(tmp_path))


def test_missing_device_and_unknown_corner(held):
    with pytest.raises(tables.TableError, match="no table for sky130_fd_pr__pfet_01v8 at tt"):
        held.mos("sky130_fd_pr__pfet_01v8", "tt")
    with pytest.raises(tables.TableError, match="no table for sky130_fd_pr__nfet_01v8_lvt at ss_hot"):
        held.mos(LVT, "ss_hot")
    with pytest.raises(tables.TableError, match="at hot"):
        held.mos(LVT, "hot")
    with pytest.raises(tables.TableError, match="at ss_hot"):
        held.resistor(POLY, "ss_hot")
    with pytest.raises(tables.TableError, match="40 C"):
        held.resistor(POLY, "tt", temp=40)
    with pytest.raises(tables.TableError, match="no quantity"):
        held.mos(LVT, "tt").at("ft", 0.6, 0.5, 0.2, 2.0)


def test_missing_file(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASES, folder)
    (folder / f"{LVT}__tt.npz").unlink()
    (folder / "resistors.json").unlink()
    copy = tables.load(str(folder))
    with pytest.raises(tables.TableError, match="is missing"):
        copy.mos(LVT, "tt")
    with pytest.raises(tables.TableError, match="no resistor table"):
        copy.resistor(POLY, "tt")


@pytest.mark.parametrize("point, axis", [
    ((1.501, 0.5, 0.2, 2.0), "VGS"),
    ((-0.001, 0.5, 0.2, 2.0), "VGS"),
    ((0.6, 1.501, 0.2, 2.0), "VDS"),
    ((0.6, -0.001, 0.2, 2.0), "VDS"),
    ((0.6, 0.5, 0.401, 2.0), "VSB"),
    ((0.6, 0.5, 0.2, 8.01), "L"),
    ((0.6, 0.5, 0.2, 0.349), "L"),
])
def test_just_past_the_grid_edge(lvt, point, axis):
    with pytest.raises(tables.TableError, match=f"{axis} = .* is outside the table"):
        lvt.at("gm_id", *point)


def test_lengths_that_are_no_lengths(lvt):
    for length in (0.0, -2.0, float("nan")):
        with pytest.raises(tables.TableError, match="not a positive length"):
            lvt.at("gm_id", 0.6, 0.5, 0.2, length)
    with pytest.raises(tables.TableError, match=r"L = 8.01 um .* \(0.35 to 8\)"):
        lvt.at("gm_id", 0.6, 0.5, 0.2, 8.01)


def test_just_past_the_resistor_lengths(held):
    unit = held.resistor(POLY, "tt")
    unit.body(16.0)
    unit.cap(2.0)
    for length in (16.01, 1.99):
        with pytest.raises(tables.TableError, match="outside the table"):
            unit.unit(length)


def test_garbled_files(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASES, folder)
    (folder / f"{LVT}__tt.npz").write_bytes(b"PK\x03\x04 not a table")
    (folder / "resistors.json").write_text('{"lengths": [2.0, 4.2')
    copy = tables.load(str(folder))
    with pytest.raises(tables.TableError, match="not a readable table"):
        copy.mos(LVT, "tt")
    with pytest.raises(tables.TableError, match="not a readable resistor table"):
        copy.resistor(POLY, "tt")
    copy = tables.load(str(folder))
    (folder / "resistors.json").write_text(
        '{"lengths": [2.0, 4.2], "models": {"%s": {"tt": {"temp": 27, "temps": {"27": '
        '{"head": 400, "body": [1000], "cap": [1e-16, 2e-16]}}}}}}' % POLY)
    with pytest.raises(tables.TableError, match="garbled"):
        copy.resistor(POLY, "tt")
    (folder / "manifest.json").write_text("{corners")
    with pytest.raises(tables.TableError, match="not a readable manifest"):
        tables.load(str(folder))


def test_table_of_another_device_under_the_name(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASES, folder)
    with np.load(CASES / f"{LVT}__tt.npz") as stored_arrays:
        arrays = dict(stored_arrays)
    arrays["vth"] = arrays["vth"][:, :2]
    np.savez_compressed(folder / f"{LVT}__tt.npz", **arrays)
    with pytest.raises(tables.TableError, match="vth has shape"):
        tables.load(str(folder)).mos(LVT, "tt")


# SWEEPS
def test_ngspice_error_fails_the_sweep():
    nokit = tables.Device("nokit_nfet_01v8", "n", (1.0,))
    with pytest.raises(tables.TableError, match="ngspice failed on nokit_nfet_01v8 at tt(.|\n)*unknown subckt"):
        tables.sweep(nokit, tables.CORNERS["tt"], tables.GRIDS["coarse"])


def test_unknown_names_are_refused(tmp_path):
    with pytest.raises(tables.TableError, match="unknown device nokit"):
        tables.build(str(tmp_path), devices=["nokit"])
    with pytest.raises(tables.TableError, match="unknown corner tt_hot"):
        tables.build(str(tmp_path), corners=["tt_hot"])


def test_raw_file_cut_short():
    with pytest.raises(tables.TableError, match="without binary data"):
        tables.read_raw(b"Title: x\nNo. Variables: 1\n")


def test_command_fails_with_a_message(tmp_path, capsys):
    assert cli.main(["tables", "--out", str(tmp_path), "-j", "0"]) == 1
    assert "at least one ngspice run" in capsys.readouterr().err


def test_locked_corners_match_the_limits_file():
    from gerfold import decompose
    for entry in decompose.load_corners(None):
        corner = tables.CORNERS[entry["name"]]
        assert (corner.process, corner.temp, corner.res, corner.cap) == (
            entry["process"], entry["temp"], entry.get("res", "typical"), entry.get("cap", "typical"))
