import json
from pathlib import Path

import pytest

from gerfold import datasheet
from gerfold.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
REPORT = CASES / "datasheet_report" / "report.json"
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"
TRANSFER = CASES / "datasheet_transfer.csv"
DESIGN = ROOT / "designs" / "fold_slice.toml"


def build(**changed):
    paths = dict(report_path=str(REPORT), design_path=str(DESIGN), transfer_path=str(TRANSFER),
                 config=str(CONFIG), pending_path=str(PENDING), root=str(ROOT))
    paths.update(changed)
    return datasheet.build(**paths)


@pytest.fixture(scope="module")
def sheet():
    return build()


def row_cells(text, name):
    """The cells of a list-table line that starts with name."""
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    cells = [name]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def copy_report(tmp_path, change=None, values=None):
    """A copy of the small report, changed by change(report), with its values.csv."""
    report = json.loads(REPORT.read_text())
    if change:
        change(report)
    folder = tmp_path / "report"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    text = (REPORT.parent / "spec" / "values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(values(text) if values else text)
    return str(folder / "report.json")


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


# SMALL REPORT
def test_met_row(sheet):
    cells = row_cells(sheet.text, "error_a1")
    assert cells[2:] == ["-1 to 1", "-0.62", "mV", "tt slice_pos=6", "0.38", "met"]


def test_pending_row_takes_the_reason_of_the_pending_list(sheet):
    assert row_cells(sheet.text, "error_a2")[-1] == "pending"
    assert "``fold_slice:spec:error_a2`` (error_a2): a test reason for error_a2 alone" in sheet.text
    assert ("``fold_slice:spec:sigma_a*`` (sigma_a1): a test reason for every sigma row of "
            "output A") in sheet.text
    assert "a test reason\n" not in sheet.text


def test_met_row_takes_a_note_of_the_project(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING.read_text()
                    + "gerfold:sizer_error_a1            a test note for a met row\n"
                    + "gerfold:sizer_error_a2            a test note for a pending row\n"
                    + "gerfold:xerror_a1                 a key that only ends in the letters\n"
                    + "fold_slice:spec:bandwidth_a1      a row of signoff's own\n"
                    + "fold_*:spec:area                  a row of signoff's own, by pattern\n"
                    + "gerfold:loop:bias_phase_margin    a test note for an own row\n")
    text = build(pending_path=str(path)).text
    specification, bias = text.split("\nBias cell\n")
    assert row_cells(specification, "error_a1")[-1] == "met, see the note below"
    assert row_cells(specification, "bandwidth_a1")[-1] == "met"
    assert row_cells(specification, "area")[-1] == "met"
    assert row_cells(specification, "error_a2")[-1] == "pending"
    notes = specification.split("Notes on met rows, from the pending list:\n\n")[1].split("\n\n")[0]
    assert notes == "- ``gerfold:sizer_error_a1`` (error_a1): a test note for a met row"
    assert row_cells(bias, "bias_phase_margin")[-1] == "met, see the note below"
    assert ("- ``gerfold:loop:bias_phase_margin`` (bias_phase_margin): a test note for an own row"
            in bias)


def test_no_note_without_a_project_row(sheet):
    assert "Notes on met rows" not in sheet.text
    assert "see the note below" not in sheet.text


def test_stretch_row(sheet):
    cells = row_cells(sheet.text, "converter_inl")
    assert cells[2:] == ["at most 0.5", "-", "LSB", "-", "-", "stretch, not measured"]
    assert "converter_inl, not measured: there is no [[bench]] named converter yet" in sheet.text


def measured_stretch(state, worst, other):
    """A report whose converter_inl stretch row was measured at two corners."""
    def change(report):
        report["checks"]["spec"]["notes"] = [
            f"stretch row converter_inl, {state}: {worst:g} LSB (at most 0.5) at ff_hot; "
            f"2 values from {min(worst, other):g} to {max(worst, other):g}"
            + (", 2 outside" if state == "missed" else "")]
        report["figures"]["spec.converter_inl"] = worst

    def values(text):
        return text + f"converter_inl,tt,{other:g},LSB,layout\nconverter_inl,ff_hot,{worst:g},LSB,layout\n"
    return change, values


@pytest.mark.parametrize("state, worst, other, margin", [
    ("missed", 1.20848, 0.92, "-0.7085"), ("met", 0.41, 0.3, "0.09")])
def test_measured_stretch_row(tmp_path, state, worst, other, margin):
    change, values = measured_stretch(state, worst, other)
    text = build(report_path=copy_report(tmp_path, change, values)).text
    cells = row_cells(text, "converter_inl")
    assert cells[2:] == ["at most 0.5", f"{worst:.4g}", "LSB", "ff_hot", margin, f"stretch, {state}"]


def test_garbled_stretch_note_fails(tmp_path):
    change, values = measured_stretch("missed", 1.20848, 0.92)

    def garble(report):
        change(report)
        report["checks"]["spec"]["notes"] = ["stretch row converter_inl, missed: 1.2x LSB at ff_hot"]
    with pytest.raises(datasheet.DatasheetError, match="can't read the item"):
        build(report_path=copy_report(tmp_path, garble, values))


def test_own_rows_and_area(sheet):
    bias = sheet.text.split("\nBias cell\n")[1]
    assert row_cells(bias, "bias_phase_margin")[3:] == ["82", "deg", "ss_hot slice_pos=0", "22",
                                                         "met"]
    assert "bias_phase_margin" not in sheet.text.split("\nBias cell\n")[0]
    assert row_cells(sheet.text, "fold_slice, bounding box")[1] == "14379.6"


def test_names_the_run_and_the_design(sheet):
    path, recorded = datasheet.recorded_design(sheet.text)
    assert path == str(DESIGN)
    assert recorded == datasheet.sha256(DESIGN)
    assert f"(sha256 ``{datasheet.sha256(REPORT)}``)" in sheet.text
    assert "1.6c, verdict OPEN" in sheet.text
    assert sheet.text.startswith(f".. Written by {datasheet.GENERATOR}")


def test_views_come_from_the_tree(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "fold_slice.lef").write_text("VERSION 5.7 ;\n")
    listing = {"gerfold:lef": "the LEF view is not built", "gerfold:veriloga": "not built"}
    found = {path: state for _, path, state in datasheet.views(str(tmp_path), listing)}
    assert found["lef/fold_slice.lef"].startswith("present, though the pending list still")
    assert found["lef/bias.lef"] == "open (gerfold:lef): the LEF view is not built"
    assert found["doc/datasheet.rst"] == "this document"
    del listing["gerfold:veriloga"]
    with pytest.raises(datasheet.DatasheetError, match="va/fold_slice.va is missing"):
        datasheet.views(str(tmp_path), listing)


def test_images(sheet):
    assert sorted(sheet.images) == ["bandwidth.png", "error.png", "sigma.png", "slope.png",
                                    "transfer.png"]
    for name, data in sheet.images.items():
        assert data.startswith(b"\x89PNG")
        assert len(data) < datasheet.LARGEST_PNG
        assert b"matplotlib" not in data
        assert f".. figure:: datasheet/{name}" in sheet.text


def test_command_writes_the_same_bytes_twice(tmp_path):
    out = tmp_path / "out"
    arguments = ["datasheet", "--report", str(REPORT), "--design", str(DESIGN),
                 "--transfer", str(TRANSFER), "--config", str(CONFIG), "--pending", str(PENDING),
                 "--out", str(out)]
    assert main(arguments) == 0
    names = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert names == ["datasheet.rst", "datasheet/bandwidth.png", "datasheet/error.png",
                     "datasheet/sigma.png", "datasheet/slope.png", "datasheet/transfer.png"]
    first = {name: (out / name).read_bytes() for name in names}
    assert main(arguments) == 0
    assert all((out / name).read_bytes() == data for name, data in first.items())


def test_large_image_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "LARGEST_PNG", 1000)
    with pytest.raises(datasheet.DatasheetError, match="bytes, over 1000"):
        build()


# MISSING AND GARBLED INPUTS
def no_spec(report):
    del report["checks"]["spec"]


def no_item(report):
    report["checks"]["spec"]["items"] = [entry for entry in report["checks"]["spec"]["items"]
                                         if entry["name"] != "slope_a1"]


def no_stretch_note(report):
    report["checks"]["spec"]["notes"] = []


def no_figure(report):
    del report["figures"]["spec.bandwidth_a1"]


def no_area(report):
    del report["figures"]["bias.area_um2"]


def garbled_item(report):
    item(report, "bandwidth_a1")["text"] = "33.1 MHz at ss_hot slice_pos=6"


def other_limit(report):
    item(report, "bandwidth_a1")["text"] = item(report, "bandwidth_a1")["text"].replace(
        "at least 30", "at least 20")


def other_unit(report):
    item(report, "error_a1")["text"] = item(report, "error_a1")["text"].replace(" mV ", " uV ")


def figure_differs(report):
    report["figures"]["spec.error_a1"] = -0.7


def pending_not_listed(report):
    item(report, "bandwidth_a1").update(status="fail", pending="a test reason")


def unknown_status(report):
    item(report, "error_a1")["status"] = "n/a"


def other_block(report):
    report["name"] = "bias"


@pytest.mark.parametrize("change, message", [
    (no_spec, "no spec check with items"),
    (no_item, "no spec item for the row slope_a1"),
    (no_stretch_note, "no spec item for the row converter_inl"),
    (no_figure, "no figure spec.bandwidth_a1"),
    (no_area, "no figure bias.area_um2"),
    (garbled_item, "can't read the item '33.1 MHz at ss_hot slice_pos=6'"),
    (other_limit, "the limit differs from the row's"),
    (other_unit, "in uV, where the row is in mV"),
    (figure_differs, r"-0.62 in the text, -0.7 in the figures"),
    (pending_not_listed, "the pending list holds no fold_slice:spec:bandwidth_a1"),
    (unknown_status, "unknown status 'n/a'"),
    (other_block, "is of bias, the design of fold_slice"),
])
def test_report_fails(tmp_path, change, message):
    with pytest.raises(datasheet.DatasheetError, match=message.replace("[", r"\[")):
        build(report_path=copy_report(tmp_path, change))


@pytest.mark.parametrize("values, message", [
    (lambda text: text.replace("row,where", "row,place"), "the header is not"),
    (lambda text: text.replace("slope_a1,tt slice_pos=6,2.5,V/V,layout\n", ""),
     "4 values of slope_a1, 3 in"),
    (lambda text: text.replace(",2.1,V/V", ",2.0,V/V"), "the worst slope_a1 is 2,"),
    (lambda text: text.replace(",33.1,MHz", ",nan,MHz"), "'nan' is not finite"),
    (lambda text: text.replace(",41.2,MHz", ",41.2,GHz"), "bandwidth_a1 in GHz"),
    (lambda text: text + "gain_a1,tt slice_pos=0,3,V/V,layout\n", "gain_a1 is not a row"),
])
def test_values_fail(tmp_path, values, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        build(report_path=copy_report(tmp_path, values=values))


def test_missing_values_fail(tmp_path):
    path = copy_report(tmp_path)
    (Path(path).parent / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        build(report_path=path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="No such file"):
        build(report_path=str(tmp_path / "report.json"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"version": "1.6c", ')
    with pytest.raises(datasheet.DatasheetError, match="not valid JSON"):
        build(report_path=str(path))


@pytest.mark.parametrize("text, message", [
    ("vin_v,diff_a_v,diff_b_v\n0.6,0.1,0.1\n0.7,0.1,0.1\n", "the header is not"),
    ("vin_v,diff_a_v,diff_i_v,diff_b_v\n0.6,0.1,0.1,0.1\n0.7,0.1,x,0.1\n", "'x' is not a number"),
    ("vin_v,diff_a_v,diff_i_v,diff_b_v\n0.6,0.1,0.1,0.1\n0.7,0.1,0.1\n", "expected 4 fields"),
    ("vin_v,diff_a_v,diff_i_v,diff_b_v\n0.6,0.1,0.1,0.1\n", "fewer than two sweep points"),
    ("vin_v,diff_a_v,diff_i_v,diff_b_v\n0.7,0.1,0.1,0.1\n0.6,0.1,0.1,0.1\n", "does not rise"),
    ("", "the header is not"),
])
def test_garbled_transfer_fails(tmp_path, text, message):
    path = tmp_path / "extracted.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        build(transfer_path=str(path))


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="No such file"):
        build(transfer_path=str(tmp_path / "extracted.csv"))


def test_design_without_inl_fails(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[inl]")
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + text[text.index("\n[", start + 1):])
    with pytest.raises(datasheet.DatasheetError, match="no inl.ladder_mv"):
        build(design_path=str(path))


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING.read_text() + "gerfold:other\n")
    with pytest.raises(datasheet.DatasheetError, match="gerfold:other gives no reason"):
        build(pending_path=str(path))


def test_failed_run_writes_nothing(tmp_path):
    out = tmp_path / "out"
    code = main(["datasheet", "--report", copy_report(tmp_path, no_item), "--design", str(DESIGN),
                 "--transfer", str(TRANSFER), "--config", str(CONFIG), "--pending", str(PENDING),
                 "--out", str(out)])
    assert code == 1
    assert not out.exists()


def test_missed_row_without_pending(tmp_path):
    path = tmp_path / "pending"
    text = PENDING.read_text()
    path.write_text(text.replace("fold_slice:spec:slope_*", "fold_slice:spec:gain_*"))

    def unlisted(report):
        del item(report, "slope_a1")["pending"]

    sheet = build(report_path=copy_report(tmp_path, unlisted), pending_path=str(path))
    assert row_cells(sheet.text, "slope_a1")[-1] == "missed"
    assert "3 are met, 2 pending and 1 missed" in sheet.text


# WORST AND PENDING KEYS
@pytest.mark.parametrize("low, high, values, expected", [
    (None, 1.2, [1.1, 1.3], 1.3),
    (3.0, None, [2.5, 2.1], 2.1),
    (-1.0, 1.0, [0.9, -0.95], -0.95),
    (-1.0, 1.0, [-1.5, 1.2], -1.5),
])
def test_worst_in_both_orders(low, high, values, expected):
    for order in (values, values[::-1]):
        entries = [(value, f"place {number}") for number, value in enumerate(order)]
        assert datasheet.worst(entries, low, high)[0] == expected


def test_margin():
    assert datasheet.margin(0.4, -1.0, 1.0) == pytest.approx(0.6)
    assert datasheet.margin(-1.2, -1.0, 1.0) == pytest.approx(-0.2)
    assert datasheet.margin(2.0, 3.0, None) == pytest.approx(-1.0)


def test_exact_pending_row_before_a_pattern():
    for rows in ({"fold_slice:spec:sigma_*": "all", "fold_slice:spec:sigma_i1": "one"},
                 {"fold_slice:spec:sigma_i1": "one", "fold_slice:spec:sigma_*": "all"}):
        assert datasheet.listed("fold_slice:spec:sigma_i1", rows) == "fold_slice:spec:sigma_i1"
        assert datasheet.listed("fold_slice:spec:sigma_a1", rows) == "fold_slice:spec:sigma_*"
        assert datasheet.listed("fold_slice:spec:slope_a1", rows) is None


@pytest.mark.parametrize("text, expected", [
    ("at least -1, at most 1", (-1.0, 1.0)),
    ("at most 1.2", (None, 1.2)),
    ("at least 30", (30.0, None)),
])
def test_limit_text(text, expected):
    assert datasheet.parse_limit(text, "test") == expected


@pytest.mark.parametrize("text", ["", "below 3", "at least", "at least 3 at most 4"])
def test_garbled_limit_fails(text):
    with pytest.raises(datasheet.DatasheetError, match="can't read the limit"):
        datasheet.parse_limit(text, "test")


# COMMITTED DATASHEET
def test_committed_datasheet_describes_the_design_file():
    """A re-sizing must land with a datasheet written from its own signoff run."""
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    path, recorded = datasheet.recorded_design(text)
    assert path == "designs/fold_slice.toml"
    assert recorded == datasheet.sha256(DESIGN), "doc/datasheet.rst describes another design file"
