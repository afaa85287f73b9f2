import os
import stat
from pathlib import Path

import klayout.db as db
import pytest

from gerfold import circuit
from layout import lef

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"fold_slice": "top", "bias": "bias"}
DIRECTIONS = {"input", "output", "inout"}
USES = {"signal", "analog", "power", "ground", "clock"}


def built_gds(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"no {path.relative_to(ROOT)}: the LEF tests need make emit layout")
    return path


@pytest.fixture(scope="module")
def abstracts(tmp_path_factory):
    """The LEF of each built cell, written apart from build/lef."""
    folder = tmp_path_factory.mktemp("lef")
    texts = {}
    for cell, ports in CELLS.items():
        path = folder / f"{cell}.lef"
        assert lef.main([str(built_gds(cell)), str(path), "--ports", ports]) == 0
        texts[cell] = path.read_text()
    return texts


# PORT TABLE

@pytest.mark.parametrize("table, names", [
    (circuit.TOP_PORT_TABLE, circuit.TOP_PORTS),
    (circuit.BIAS_PORT_TABLE, circuit.BIAS_PORTS),
])
def test_every_port_has_a_direction_and_use(table, names):
    assert [port.name for port in table] == names
    assert len(set(names)) == len(names)
    for port in table:
        assert port.direction in DIRECTIONS, port
        assert port.use in USES, port
    kinds = {port.name: (port.direction, port.use) for port in table}
    assert kinds["VDD"] == ("inout", "power")
    assert kinds["VSS"] == ("inout", "ground")


# BUILT LAYOUT

@pytest.mark.parametrize("cell", CELLS)
def test_one_pin_per_port_in_the_table_order(abstracts, cell):
    table = lef.TABLES[CELLS[cell]]
    assert lef.pins(abstracts[cell]) == [(port.name, port.direction, port.use) for port in table]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_the_one_built(abstracts, cell):
    assert (ROOT / "lef" / f"{cell}.lef").read_text() == abstracts[cell]


# FAILURES

def without_label(source, target, name):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text.string == name:
                shapes.erase(shape)
    layout.write(str(target))


def test_gds_without_a_port_label_fails(tmp_path, capsys):
    gds = tmp_path / "bias.gds"
    without_label(built_gds("bias"), gds, "AMP")
    out = tmp_path / "lef" / "bias.lef"
    out.parent.mkdir()
    out.write_text("older\n")
    assert lef.main([str(gds), str(out), "--ports", "bias"]) == 1
    assert "no label AMP" in capsys.readouterr().err
    assert not out.exists()


def test_missing_gds_fails(tmp_path, capsys):
    out = tmp_path / "fold_slice.lef"
    assert lef.main([str(tmp_path / "fold_slice.gds"), str(out)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


def test_magic_failure_writes_nothing(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "magic"
    fake.write_text("#!/bin/sh\necho 'gds read failed' >&2\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "lef" / "bias.lef"
    assert lef.main([str(built_gds("bias")), str(out), "--ports", "bias"]) == 1
    said = capsys.readouterr().err
    assert "Magic exited with 3" in said and "gds read failed" in said
    assert not out.parent.exists()
