import subprocess
import sys
from pathlib import Path

import pytest

from gerfold import orient

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "orient_schematic.spice").read_text()
EXTRACTED = (CASES / "orient_extracted.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_reversed_fingers_are_turned():
    text, swapped = orient.orient(EXTRACTED, SCHEMATIC, "top")
    found = devices(text)
    assert swapped == 3
    assert found["X0"][1:5] == ["OUTN", "INP", "xpair_s", "VSS"]
    assert found["X3"][1:5] == ["OUTP", "INN", "xpair_s", "VSS"]
    assert found["X4"][1:5] == ["xpair_s", "BIAS", "VSS", "VSS"]


def test_drain_and_source_areas_follow_the_turn():
    found = devices(orient.orient(EXTRACTED, SCHEMATIC, "top")[0])
    parameters = dict(word.split("=") for word in found["X0"][6:])
    assert parameters["ad"] == "1.4" and parameters["pd"] == "10.6"
    assert parameters["as"] == "0.7" and parameters["ps"] == "5.2"
    assert found["X0"][5] == "sky130_fd_pr__nfet_01v8_lvt"


def test_other_lines_are_kept():
    before = EXTRACTED.splitlines()
    after = orient.orient(EXTRACTED, SCHEMATIC, "top")[0].splitlines()
    assert len(before) == len(after)
    for line_before, line_after in zip(before, after):
        name = line_before.split()[0] if line_before.strip() else ""
        if name not in ("X0", "X3", "X4"):
            assert line_before == line_after


def test_unknown_device_fails():
    text = EXTRACTED.replace("X2 OUTP INN xpair_s", "X2 OUTP BIAS xpair_s")
    with pytest.raises(orient.OrientError, match="no schematic device matches X2"):
        orient.orient(text, SCHEMATIC, "top")


def test_garbled_parameter_fails():
    text = EXTRACTED.replace("ad=0.7 pd=5.2 as=1.4", "ad=0.7 pd= as=1.4")
    with pytest.raises(orient.OrientError, match="parameter"):
        orient.orient(text, SCHEMATIC, "top")


def test_short_mos_line_fails():
    text = EXTRACTED.replace("X4 VSS BIAS xpair_s VSS", "X4 VSS BIAS xpair_s")
    with pytest.raises(orient.OrientError, match="four nodes"):
        orient.orient(text, SCHEMATIC, "top")


def test_missing_top_fails():
    with pytest.raises(orient.OrientError, match="no subckt top"):
        orient.orient(EXTRACTED, SCHEMATIC.replace(".subckt top", ".subckt other"), "top")


def test_schematic_that_disagrees_with_itself_fails():
    text = SCHEMATIC.replace("XMT S BIAS VSS VSS", "XM3 S INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 m=1\nXMT S BIAS VSS VSS")
    with pytest.raises(orient.OrientError, match="disagree"):
        orient.orient(EXTRACTED, text, "top")


def test_command_writes_nothing_on_a_missing_file(tmp_path):
    output = tmp_path / "oriented.spice"
    result = subprocess.run([sys.executable, "-m", "gerfold", "orient", str(tmp_path / "none.spice"),
                             str(CASES / "orient_schematic.spice"), "--cell", "top", "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.spice" in result.stderr
    assert not output.exists()


def test_command_writes_the_turned_netlist(tmp_path):
    output = tmp_path / "oriented.spice"
    result = subprocess.run([sys.executable, "-m", "gerfold", "orient", str(CASES / "orient_extracted.spice"),
                             str(CASES / "orient_schematic.spice"), "--cell", "top", "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "3 devices turned" in result.stdout
    assert devices(output.read_text())["X0"][1] == "OUTN"
