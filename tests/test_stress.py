import json
import os
import re
import shutil
from pathlib import Path

import pytest

from gerfold import stress
from gerfold.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = str(CASES / "stress_crossing.sp")
NETLIST = str(CASES / "stress_netlist.spice")
LIMITS = str(ROOT / "signoff" / "fold_slice.limits.toml")
CROSSINGS = [f"{output}{fold}" for output in "aib" for fold in range(1, 5)]


@pytest.fixture(scope="module")
def bench():
    return stress.read_bench(BENCH)


@pytest.fixture(scope="module")
def held():
    return stress.limits(LIMITS)


def log(name):
    return (CASES / f"stress_{name}.ngspice").read_text()


# BENCH AND LIMITS
def test_bench_figures(bench):
    assert sorted(bench.crossings) == sorted(CROSSINGS)
    expected = {f"zc_{name}_mv" for name in CROSSINGS} | {f"slope_{name}" for name in CROSSINGS}
    expected |= {f"slope_{name}_signed" for name in CROSSINGS} | {"idd_ua"}
    assert set(bench.figures) == expected
    assert bench.cell == "fold_slice"


def test_locked_limits(held):
    assert len(held) == 25
    assert all(held[f"zc_{name}_mv"] == (-1.0, 1.0) for name in CROSSINGS)
    assert all(held[f"slope_{name}"] == (3.0, None) for name in CROSSINGS)
    assert held["idd_ua"] == (None, 200.0)


# LOG
def test_good_log(bench):
    figures, temperatures = stress.parse(log("good"), bench, "good")
    assert set(figures) == set(bench.figures)
    assert figures["zc_a1_mv"] == pytest.approx(-1.2261)
    assert figures["slope_a2_signed"] == pytest.approx(-1.845406)
    assert figures["slope_a2"] == pytest.approx(1.845406)
    assert figures["idd_ua"] == pytest.approx(110.94335791)
    assert temperatures == [0.0, 0.0]


def test_garbled_log_fails(bench):
    with pytest.raises(stress.StressError, match="can't read the ngspice line 'slope_b2 = "):
        stress.parse(log("garbled"), bench, "garbled")


def test_missing_figure_fails(bench):
    with pytest.raises(stress.StressError, match="no figure slope_b2 in the log"):
        stress.parse(log("missing"), bench, "missing")


def test_crossing_not_found_is_a_miss(bench, held):
    figures, _ = stress.parse(log("not_found"), bench, "not found")
    assert figures["zc_i4_mv"] is None
    assert figures["slope_i4"] == pytest.approx(1.859154)
    assert stress.mark(figures["zc_i4_mv"], held["zc_i4_mv"]) == "not found"


@pytest.mark.parametrize("line", ["Error: unknown subckt fold_slice",
                                  "zc_a1_mv = nan",
                                  "idd_ua = 1.2e+02",
                                  "Warning: singular matrix:  check node xdut.n1"])
def test_stray_lines_fail(bench, line):
    with pytest.raises(stress.StressError):
        stress.parse(log("good") + line + "\n", bench, "stray")


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed",
                                  "Warning: True gmin stepping failed",
                                  "Warning: source stepping failed"])
def test_convergence_notes_are_read(bench, line):
    figures, _ = stress.parse(line + "\n" + log("good"), bench, "stepped")
    assert figures["idd_ua"] == pytest.approx(110.94335791)


def test_figure_for_a_crossing_not_found_fails(bench):
    text = log("not_found") + "zc_i4_mv = -3.6e-01\n"
    with pytest.raises(stress.StressError, match="zc_i4_mv printed for a crossing not found"):
        stress.parse(text, bench, "both")


# MARKS
@pytest.mark.parametrize("figure, value, verdict", [
    ("zc_a1_mv", 1.001, "MISS"), ("zc_a1_mv", 0.999, "ok"),
    ("zc_a1_mv", -1.001, "MISS"), ("zc_a1_mv", -0.999, "ok"),
    ("slope_b4", 2.999, "MISS"), ("slope_b4", 3.001, "ok"),
    ("idd_ua", 200.001, "MISS"), ("idd_ua", 199.999, "ok"),
])
def test_marks_at_the_limits(held, figure, value, verdict):
    assert stress.mark(value, held[figure]) == verdict


def test_signed_slope_is_not_held(held):
    assert stress.mark(-0.5, held.get("slope_a2_signed")) == "-"


@pytest.mark.parametrize("items", [[("zc_a1_mv", -1.2), ("zc_a2_mv", 0.5)],
                                   [("zc_a2_mv", 0.5), ("zc_a1_mv", -1.2)]])
def test_worst_error(held, items):
    assert stress.worst(items, held) == ("zc_a1_mv", -1.2)


@pytest.mark.parametrize("items", [[("slope_a4", 0.72), ("slope_b4", 1.9)],
                                   [("slope_b4", 1.9), ("slope_a4", 0.72)]])
def test_worst_slope(held, items):
    assert stress.worst(items, held) == ("slope_a4", 0.72)


@pytest.mark.parametrize("items", [[("zc_i4_mv", None), ("zc_a1_mv", -3.1)],
                                   [("zc_a1_mv", -3.1), ("zc_i4_mv", None)]])
def test_worst_is_a_crossing_not_found(held, items):
    assert stress.worst(items, held) == ("zc_i4_mv", None)


# CORNER HEADERS
def kit_section(process, res, cap):
    """The model includes of the kit's device section, with its passives moved as signoff does."""
    root = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    text = (root / "sky130.lib.spice").read_text()
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text).group(1)
    files = [str(root / line.split()[1]) for line in section.splitlines() if line.startswith(".include")]
    parameters = {"typical": "nom"}
    return [path.replace("res_nom", f"res_{parameters.get(res, res)}")
                .replace("cap_nom", f"cap_{parameters.get(cap, cap)}")
                .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}") for path in files]


@pytest.mark.parametrize("name, process, temp, vdd, passives", [
    ("ss_cold_low_r", "ss", "0", "1.425", ["parameters_res_low", "parameters_cap_low",
                                          "rescap/res_low__cap_low.spice"]),
    ("ff_hot_high_r", "ff", "85", "1.425", ["parameters_res_high", "parameters_cap_high",
                                           "rescap/res_high__cap_high.spice"]),
    ("sf", "sf", "27", "1.5", ["parameters_res_nom", "parameters_cap_nom",
                               "rescap/res_typical__cap_typical.spice"]),
    ("fs", "fs", "27", "1.5", ["parameters_res_nom", "parameters_cap_nom",
                               "rescap/res_typical__cap_typical.spice"]),
])
def test_corner_header(name, process, temp, vdd, passives):
    corner = stress.CORNERS[name]
    lines = stress.header(corner, 6)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == kit_section(process, corner.res, corner.cap)
    assert f"continuous/parameters_fet_{process}.spice" in includes[0]
    assert any(path.endswith(f"corners/{process}.spice") for path in includes)
    for part in passives:
        assert sum(part in path for path in includes) == 1
    assert ".param MC_MM_SWITCH=0" in lines
    assert lines[-4:] == [".option seed=1", f".temp {temp}", f".param vdd={vdd}",
                          ".param slice_pos=6"]


def test_deck_keeps_the_bench_body(bench):
    text = stress.deck(bench, NETLIST, stress.CORNERS["sf"], 0)
    lines = text.splitlines()
    assert lines[0] == "* fold_slice crossing bench at sf, slice_pos 0"
    assert f'.include "{NETLIST}"' in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "\n".join(bench.body) in text


# COMMAND, with a stand-in for ngspice
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a script named ngspice first on PATH, which prints a stored log."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\nsleep "${FAKE_SLEEP:-0}"\ncat "$FAKE_LOG"\nexit "${FAKE_EXIT:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def use(name, sleep=0, code=0):
        monkeypatch.setenv("FAKE_LOG", str(CASES / f"stress_{name}.ngspice"))
        monkeypatch.setenv("FAKE_SLEEP", str(sleep))
        monkeypatch.setenv("FAKE_EXIT", str(code))

    return use


def stress_command(tmp_path, *more):
    return main(["stress", "--bench", BENCH, "--netlist", NETLIST, "--limits", LIMITS,
                 "--corners", "ss_cold_low_r", "--slice-pos", "6",
                 "--out", str(tmp_path / "stress.json"), *more])


def test_command_marks_misses(tmp_path, fake_ngspice, capsys):
    fake_ngspice("good")
    assert stress_command(tmp_path) == 1
    out = capsys.readouterr().out
    assert re.search(r"(?m)^slope_i1 +1\.765 MISS$", out)
    assert re.search(r"(?m)^zc_a2_mv +0\.4983$", out)
    data = json.loads((tmp_path / "stress.json").read_text())
    assert data["verdict"] == "MISS"
    run = data["runs"][0]
    assert run["figures"]["idd_ua"] == pytest.approx(110.94335791)
    assert run["marks"]["zc_a1_mv"] == "MISS" and run["marks"]["idd_ua"] == "ok"
    worst = {row["family"]: row for row in data["worst"]}
    assert worst["error"]["figure"] == "zc_i1_mv" and worst["slope"]["figure"] == "slope_i1"


def test_command_reports_not_found(tmp_path, fake_ngspice, capsys):
    fake_ngspice("not_found")
    assert stress_command(tmp_path) == 1
    assert re.search(r"(?m)^zc_i4_mv +not found$", capsys.readouterr().out)


@pytest.mark.parametrize("name, sleep, code, says", [
    ("garbled", 0, 0, "can't read the ngspice line"),
    ("missing", 0, 0, "no figure slope_b2"),
    ("good", 0, 1, "ngspice exited with 1"),
    ("good", 5, 0, "did not finish in 0.5 s"),
])
def test_command_fails(tmp_path, fake_ngspice, capsys, name, sleep, code, says):
    fake_ngspice(name, sleep, code)
    assert stress_command(tmp_path, "--timeout", "0.5") == 2
    out = capsys.readouterr().out
    assert says in out and "stress: FAIL" in out
    assert json.loads((tmp_path / "stress.json").read_text())["verdict"] == "FAIL"


def test_command_fails_at_another_temperature(tmp_path, fake_ngspice, capsys):
    fake_ngspice("good")
    assert main(["stress", "--bench", BENCH, "--netlist", NETLIST, "--limits", LIMITS,
                 "--corners", "sf", "--slice-pos", "0"]) == 2
    assert "no analysis at 27 C" in capsys.readouterr().out


@pytest.mark.parametrize("bench, netlist, says", [
    ("no_such.sp", NETLIST, "No such file"),
    (BENCH, "no_such.spice", "No such file"),
    (BENCH, BENCH, "no subcircuit fold_slice"),
])
def test_command_needs_bench_and_netlist(tmp_path, capsys, bench, netlist, says):
    assert main(["stress", "--bench", bench, "--netlist", netlist, "--limits", LIMITS]) == 2
    assert says in capsys.readouterr().err


# NGSPICE
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_schematic_run(tmp_path, bench):
    """One run of the emitted schematic netlist, where make emit has built it."""
    netlist = ROOT / stress.NETLISTS["schematic"]
    if not netlist.is_file():
        pytest.skip("no emitted netlist (make emit)")
    result = stress.run_one(bench, str(netlist), stress.CORNERS["sf"], 0, str(tmp_path), 600)
    assert set(result["figures"]) == set(bench.figures)
    assert all(value is not None for value in result["figures"].values())


# INNER NETS
@pytest.mark.parametrize("text, flat", [
    (".subckt fold_slice A B\nR1 A B 1\n.ends\n", True),
    (".subckt bias A\n.ends\n.subckt fold_slice A B\nXBIAS A bias\n.ends\n", False),
])
def test_flat_netlist_is_told_from_a_hierarchical_one(text, flat):
    assert stress.is_flat(text, "fold_slice") is flat


def test_inner_nets_take_the_flat_names_only_on_a_flat_netlist():
    lines = [".nodeset v(xdut.xbias.pd)={seed_xbias_pd} v(xdut.nbias)={seed_nbias}",
             "let level = v(XDUT.xbias.x)"]
    assert stress.inner_names(lines, True) == [
        ".nodeset v(xdut.xbias_pd)={seed_xbias_pd} v(xdut.nbias)={seed_nbias}",
        "let level = v(XDUT.xbias_x)"]
    assert stress.inner_names(lines, False) == lines
