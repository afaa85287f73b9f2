import os
import shutil
import stat

import pytest

from gerfold import circuit, cli, design, xschem

DESIGN = "tests/cases/first_slice.toml"
CELLS = ["ladder", "folder", "interpolator", "bias", "fold_slice"]

with open(DESIGN) as handle:
    TEXT = handle.read()


def emit(tmp_path, text=TEXT):
    path = tmp_path / "design.toml"
    path.write_text(text)
    build = tmp_path / "build"
    return cli.main(["emit", str(path), "--build", str(build)]), build


def written(build):
    if not build.exists():
        return []
    return [os.path.join(root, name) for root, _, names in os.walk(build) for name in names]


@pytest.fixture(scope="module")
def default_build(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    status, build = emit(tmp_path_factory.mktemp("emit"))
    assert status == 0
    return build


# BAD DESIGNS
@pytest.mark.parametrize("old, new, message", [
    ("nf = 7\n", "\n", "tail.nf: missing"),
    ("w = 50.0 ", "w = \"fifty\" ", "pair.w: expected a number"),
    ("w = 50.0 ", "w = -50.0 ", "pair.w: -50.0 is below 0.42"),
    ('kit = "sky130A"', 'kit = "nokit"', "'nokit' is not a kit"),
])
def test_bad_design_writes_nothing(tmp_path, capsys, old, new, message):
    assert old in TEXT
    status, build = emit(tmp_path, TEXT.replace(old, new, 1))
    assert status == 1
    assert message in capsys.readouterr().err
    assert written(build) == []


# MISSING OR FAILING XSCHEM
def test_no_xschem_on_path(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, build = emit(tmp_path)
    assert status == 1
    assert "xschem is not on PATH" in capsys.readouterr().err
    assert written(build) == []


# writes a netlist that holds the top cell alone
PARTIAL = r"""while [ $# -gt 0 ]; do
  case $1 in -o) folder=$2;; -N) name=$2;; esac
  shift
done
printf '.subckt fold_slice VDD\n.ends\n' > "$folder/$name"
"""


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exit 3"),
    (PARTIAL, ".subckt ladder is missing"),
])
def test_xschem_failure_writes_nothing(tmp_path, capsys, monkeypatch, script, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "xschem"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    status, build = emit(tmp_path)
    assert status == 1
    assert message in capsys.readouterr().err
    assert written(build) == []


# DEFAULT DESIGN
def test_every_view_is_written(default_build):
    names = sorted(os.listdir(default_build / "xschem"))
    for cell in CELLS:
        assert f"{cell}.sch" in names and f"{cell}.sym" in names
    for bench in ("crossing", "bandwidth"):
        assert f"tb_{bench}.sch" in names and f"tb_{bench}.spice" in names
    assert sorted(os.listdir(default_build / "benches")) == ["bandwidth.sp", "bias_loop.sp", "converter.sp",
                                                             "crossing.sp", "ladder.sp", "startup.sp"]


def test_netlist_holds_every_cell(default_build):
    text = (default_build / "netlist" / "fold_slice.spice").read_text()
    found = xschem.subckts(text)
    assert sorted(found) == sorted(CELLS)
    assert found["fold_slice"][0] == circuit.TOP_PORTS
    assert xschem.check(text, circuit.cells(design.load(DESIGN))) == []


def test_testbench_loads(default_build):
    text = (default_build / "xschem" / "tb_crossing.spice").read_text()
    for pin in ("OUTA_P", "OUTA_N", "OUTI_P", "OUTI_N", "OUTB_P", "OUTB_N"):
        assert f"CL{pin} {pin} VSS 50f" in text
    assert "IBIAS VDD IBIAS 2e-06" in text
