import klayout.db as db
import pytest

from layout import check
from layout.block import DIFF, LI1, LICON, LVTN, MCON, MET1, POLY, PSDM, TAP

MET1_LABEL = (68, 5)
OUTER = db.Box(0, 0, 20000, 14000)
BAND = 500
PITCH = 1400       # device to device, 200 nm of diffusion gap
LOW, HIGH = 4000, 10000


# DRAWING

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("slice")

    def add(self, spec, shape):
        self.cell.shapes(self.layout.layer(*spec)).insert(shape)

    def ring(self, outer=OUTER, gap=0, label="VSS", contacts=None):
        """p+ tap ring along outer; contacts maps a side to the number of contacts kept on it."""
        inner = outer.enlarged(-BAND, -BAND)
        frame = db.Region(outer) - db.Region(inner)
        middle = outer.center().x
        self.add(TAP, frame - db.Region(db.Box(middle, inner.top, middle + gap, outer.top)))
        self.add(PSDM, db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125)))
        for spec in (LI1, MET1):
            self.add(spec, frame)

        # contacts on the centre line, corners left out
        line = outer.enlarged(-BAND // 2, -BAND // 2)
        points = {
            "bottom": [(x, line.bottom) for x in range(line.left + 500, line.right - 250, 500)],
            "top": [(x, line.top) for x in range(line.left + 500, line.right - 250, 500)],
            "left": [(line.left, y) for y in range(line.bottom + 500, line.top - 250, 500)],
            "right": [(line.right, y) for y in range(line.bottom + 500, line.top - 250, 500)],
        }
        for side, places in points.items():
            kept = (contacts or {}).get(side, len(places))
            for x, y in places[:kept]:
                for spec in (LICON, MCON):
                    self.add(spec, db.Box(x - 85, y - 85, x + 85, y + 85))
        if label:
            self.add(MET1_LABEL, db.Text(label, line.left, outer.center().y))

    def device(self, x, y, dummy):
        """One lvt finger; a dummy is tied on li1 to the nearer side of the ring."""
        self.add(DIFF, db.Box(x - 600, y - 1000, x + 600, y + 1000))
        self.add(POLY, db.Box(x - 100, y - 1300, x + 100, y + 1700))
        self.add(LVTN, db.Box(x - 800, y - 1400, x + 800, y + 1900))
        for cx, cy in ((x - 400, y), (x + 400, y), (x, y + 1500)):
            self.add(LICON, db.Box(cx - 85, cy - 85, cx + 85, cy + 85))
            self.add(LI1, db.Box(cx - 85, cy - 150, cx + 85, cy + 150))
        if dummy:
            inner = OUTER.enlarged(-BAND, -BAND)
            if y < OUTER.center().y:
                self.add(LI1, db.Box(x - 485, inner.bottom - 100, x + 485, y + 1600))
            else:
                self.add(LI1, db.Box(x - 485, y - 300, x + 485, inner.top + 100))

    def row(self, pattern, y=LOW, left=2000, gap_after=None, gap=0):
        """Devices from left, D for a dummy and R for a real one; gap is the diffusion gap after
        the device at index gap_after."""
        x = left
        for index, kind in enumerate(pattern):
            self.device(x, y, kind == "D")
            x += PITCH + (gap - 200 if index == gap_after else 0)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def run(path, capsys):
    code = check.main([str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def failing(out):
    return [line for line in out.splitlines() if " FAIL " in line]


# RINGS

def test_closed_tied_ring_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring()
    drawing.row("DRRD")
    code, out, _ = run(drawing.write(tmp_path / "ring.gds"), capsys)
    assert code == 0, out
    assert "ring p+ outer" in out and "VSS" in out and "nmos 4" in out
    assert "dummies 2" in out
    assert out.splitlines()[-1].endswith("pass")


def test_ring_with_one_grid_step_gap_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(gap=5)
    drawing.row("DRRD")
    code, out, _ = run(drawing.write(tmp_path / "gap.gds"), capsys)
    assert code == 1
    assert "open, its tap has no hole" in out
    assert "in no closed p+ ring, the tap round them is open" in out


@pytest.mark.parametrize("label, reason", [(None, "no VSS label on its net"),
                                           ("VDD", "its net carries VDD, not VSS alone")])
def test_ring_not_on_vss_fails(tmp_path, capsys, label, reason):
    drawing = Drawing()
    drawing.ring(label=label)
    drawing.row("DRRD")
    code, out, _ = run(drawing.write(tmp_path / "untied.gds"), capsys)
    assert code == 1
    assert reason in out


@pytest.mark.parametrize("kept, code", [(0, 1), (1, 0)])
def test_side_needs_a_contact(tmp_path, capsys, kept, code):
    drawing = Drawing()
    drawing.ring(contacts={"right": kept})
    drawing.row("DRRD")
    found, out, _ = run(drawing.write(tmp_path / "side.gds"), capsys)
    assert found == code, out
    assert ("no licon or mcon to met1 on the right side" in out) == (kept == 0)


def test_device_outside_the_ring_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring()
    drawing.row("DRRD")
    drawing.row("RR", y=OUTER.top + 3000)
    code, out, _ = run(drawing.write(tmp_path / "outside.gds"), capsys)
    assert code == 1
    assert any(line.startswith("nmos") and "2 devices" in line and "in no closed p+ ring" in line
               for line in failing(out))
    assert "no p+ ring round the whole cell" in out


def test_device_in_the_outer_ring_only_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring()
    drawing.ring(db.Box(12000, 7000, 18000, 12000))
    drawing.row("DRRD")
    code, out, _ = run(drawing.write(tmp_path / "no_local_ring.gds"), capsys)
    assert code == 1
    assert "ring p+ outer" in out and "rings 1" in out
    assert [line.split()[0] for line in failing(out)] == ["nmos"]
    assert "in no p+ ring of their own" in out


# ROWS

@pytest.mark.parametrize("pattern, end", [("DRRR", "right"), ("RRRD", "left")])
def test_row_with_one_dummy_fails(tmp_path, capsys, pattern, end):
    drawing = Drawing()
    drawing.ring()
    drawing.row(pattern)
    code, out, _ = run(drawing.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert [f"no VSS dummy at the {end} end" in line for line in failing(out)] == [True]
    assert "dummies 1" in out


@pytest.mark.parametrize("low, high", [("DRRD", "DRRR"), ("DRRR", "DRRD")])
def test_one_of_two_rows_without_dummy_fails(tmp_path, capsys, low, high):
    drawing = Drawing()
    drawing.ring()
    drawing.row(low, y=LOW)
    drawing.row(high, y=HIGH)
    code, out, _ = run(drawing.write(tmp_path / "rows.gds"), capsys)
    assert code == 1
    rows = [line for line in out.splitlines() if line.startswith("row lvt")]
    assert len(rows) == 2
    assert [" FAIL " in line for line in rows] == [low == "DRRR", high == "DRRR"]


@pytest.mark.parametrize("gap, code", [(check.ROW_GAP, 0), (check.ROW_GAP + 5, 1)])
def test_row_splits_past_the_gap(tmp_path, capsys, gap, code):
    drawing = Drawing()
    drawing.ring()
    drawing.row("DRRD", gap_after=1, gap=gap)
    found, out, _ = run(drawing.write(tmp_path / "split.gds"), capsys)
    assert found == code, out
    rows = [line for line in out.splitlines() if line.startswith("row lvt")]
    assert len(rows) == (1 if code == 0 else 2)


# FILES THE CHECK CAN'T RUN ON

def check_error(path, capsys, message):
    code, out, err = run(path, capsys)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1 and message in err


def test_missing_file_fails(tmp_path, capsys):
    check_error(tmp_path / "none.gds", capsys, "no such file")


def test_garbage_file_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\x00\x01\x02" * 40)
    check_error(path, capsys, "not a readable layout")


def test_gds_without_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    check_error(path, capsys, "no top cell")


def test_gds_without_ring_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.row("DRRD")
    check_error(drawing.write(tmp_path / "bare.gds"), capsys, "no guard ring")


def test_gds_without_pair_row_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring()
    check_error(drawing.write(tmp_path / "empty_ring.gds"), capsys, "no pair row")
