import copy
import tomllib

import pytest

from gerfold import spec

PRODUCT = "specs/fold_slice.toml"
INFEASIBLE = "tests/cases/spec_infeasible.toml"


@pytest.fixture(scope="module")
def data():
    with open(PRODUCT, "rb") as handle:
        return tomllib.load(handle)


def _with(data, **converter):
    changed = copy.deepcopy(data)
    changed["converter"].update(converter)
    return changed


def _fails(data, key):
    with pytest.raises(spec.SpecError) as error:
        spec.parse(data)
    message = str(error.value)
    assert message.startswith(key) and "\n" not in message, message
    return message


# PRODUCT SPECIFICATION
def test_product_spec():
    product = spec.load(PRODUCT)
    assert product.resolution == 6
    assert product.input_range == pytest.approx(0.8)
    assert product.supply == pytest.approx(1.5)
    assert product.current_budget == pytest.approx(200e-6)
    assert product.comparator_load == pytest.approx(50e-15)
    assert product.lsb == pytest.approx(12.5e-3)
    assert product.half_lsb == pytest.approx(6.25e-3)
    assert product.corners == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

    binding = [row for row in product.rows if not row.stretch]
    assert len(binding) == 50
    for family in ("error", "sigma", "slope", "bandwidth"):
        assert sum(row.name.startswith(family + "_") for row in binding) == 12, family
    assert {"supply_current", "area"} <= {row.name for row in binding}
    assert {row.name for row in product.rows if row.stretch} == {
        "converter_inl", "converter_dnl", "comparator_offset"}

    rows = {row.name: row for row in product.rows}
    error = rows["error_a1"]
    assert (error.low, error.high, error.slice_pos) == (-1.0, 1.0, (0, 6))
    assert (rows["slope_b4"].low, rows["slope_b4"].high) == (3.0, None)
    assert rows["sigma_i2"].statistic == "sigma" and rows["error_i2"].statistic is None
    assert rows["area"].slice_pos == () and rows["area"].high == 15000.0


def test_infeasible_case_loads():
    assert spec.load(INFEASIBLE).current_budget == pytest.approx(120e-6)


# QUANTITIES
@pytest.mark.parametrize("text, unit, value", [
    ("800 mV", "V", 0.8), ("0.2 mA", "A", 200e-6), ("50 fF", "F", 50e-15),
    ("5e-14 F", "F", 50e-15), ("200 \u00b5A", "A", 200e-6), ("1.5 V", "V", 1.5),
])
def test_unit_forms(text, unit, value):
    assert spec.quantity(text, unit, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit, reason", [
    ("1.5 A", "V", "expected volts"), ("0.8", "V", "no unit"), (0.8, "V", "expected volts"),
    ("0.8 volts", "V", "expected volts"), ("abc V", "V", "not a number"),
    ("1e999 V", "V", "not finite"), ("50 xF", "F", "expected farads"),
])
def test_bad_quantities(text, unit, reason):
    with pytest.raises(spec.SpecError, match=f"^here: .*{reason}"):
        spec.quantity(text, unit, "here")


# LIMITS OF THE CONVERTER
@pytest.mark.parametrize("key, inside, past", [
    ("supply", "1.0 V", "0.99 V"),
    ("supply", "1.95 V", "1.96 V"),
    ("current_budget", "84 uA", "83.9 uA"),
    ("comparator_load", "1 pF", "1.01 pF"),
])
def test_each_limit(data, key, inside, past):
    changes = {"input_range": "0.5 V"} if key == "supply" else {}
    assert spec.parse(_with(data, **changes, **{key: inside}))
    _fails(_with(data, **changes, **{key: past}), f"converter.{key}:")


@pytest.mark.parametrize("supply", ["1.0 V", "1.5 V", "1.95 V"])
def test_input_range_fits_in_the_supply(data, supply):
    volts = float(supply.split()[0])
    room = volts - spec.HEADROOM
    assert spec.parse(_with(data, supply=supply, input_range=f"{room:.3f} V"))
    message = _fails(_with(data, supply=supply, input_range=f"{room + 1e-3:.3f} V"),
                     "converter.input_range:")
    assert f"{room + 1e-3:.3f} V" in message
    assert f"{volts:g} V supply" in message and f"{spec.HEADROOM:g} V of headroom" in message


def test_current_budget_names_the_tails(data):
    assert "84 uA" in _fails(_with(data, current_budget="83.9 uA"), "converter.current_budget:")


@pytest.mark.parametrize("key, text", [
    ("input_range", "0 V"), ("input_range", "-0.8 V"), ("comparator_load", "0 fF"),
])
def test_values_must_be_positive(data, key, text):
    _fails(_with(data, **{key: text}), f"converter.{key}:")


# MISSING AND GARBLED INPUTS
def test_missing_key(data):
    changed = copy.deepcopy(data)
    del changed["converter"]["supply"]
    _fails(changed, "converter.supply: missing")
    changed = copy.deepcopy(data)
    del changed["rows"]
    _fails(changed, "rows: missing")


@pytest.mark.parametrize("table, key", [("converter", "suply"), ("rows", "limit"), (None, "row")])
def test_unknown_key(data, table, key):
    changed = copy.deepcopy(data)
    (changed[table] if table else changed)[key] = "1.5 V"
    _fails(changed, f"{table}.{key}: unknown key" if table else f"{key}: unknown key")


@pytest.mark.parametrize("key, text", [
    ("supply", "1.5 A"), ("supply", 1.5), ("input_range", "0.8"), ("input_range", "0.8 volts"),
    ("current_budget", "abc A"), ("comparator_load", "50 fV"),
])
def test_wrong_unit_or_garbled(data, key, text):
    _fails(_with(data, **{key: text}), f"converter.{key}:")


@pytest.mark.parametrize("value", [7, 6.0, "6", True])
def test_resolution(data, value):
    _fails(_with(data, resolution=value), "converter.resolution:")


def test_missing_limits_file(data, tmp_path):
    changed = copy.deepcopy(data)
    changed["rows"]["limits"] = str(tmp_path / "absent.limits.toml")
    assert "no such file" in _fails(changed, "rows.limits:")


LIMITS_OK = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "slope_a1"
figure = "crossing.slope_a1"
min = 3.0
unit = "V/V"
about = "slope"
"""


@pytest.mark.parametrize("text, reason", [
    ("[[spec]\nname = ", "not valid TOML"),
    (LIMITS_OK.split("[[spec]]")[0], "no [[spec]] rows"),
    ("[[spec]]" + LIMITS_OK.split("[[spec]]")[1], "no [[corner]] entries"),
    (LIMITS_OK.replace("min = 3.0\n", ""), "neither min nor max"),
    (LIMITS_OK.replace("min = 3.0", "min = 3.0\nmax = 2.0"), "min 3.0 is above max 2.0"),
    (LIMITS_OK.replace("temp = 27\n", ""), "corner tt has no temp"),
    (LIMITS_OK + LIMITS_OK.split("[[spec]]")[0], "corner tt appears twice"),
])
def test_garbled_limits_file(data, tmp_path, text, reason):
    path = tmp_path / "garbled.limits.toml"
    path.write_text(text)
    changed = copy.deepcopy(data)
    changed["rows"]["limits"] = str(path)
    assert reason in _fails(changed, "rows.limits:")


def test_limits_rows_read(data, tmp_path):
    path = tmp_path / "one.limits.toml"
    path.write_text(LIMITS_OK)
    changed = copy.deepcopy(data)
    changed["rows"]["limits"] = str(path)
    loaded = spec.parse(changed)
    assert loaded.rows == (spec.Row("slope_a1", "crossing.slope_a1", 3.0, None, "V/V", "slope"),)
    assert loaded.corners == ("tt",)


@pytest.mark.parametrize("text, reason", [(None, "no such file"), ("[converter\n", "not valid")])
def test_unreadable_spec_file(tmp_path, text, reason):
    path = tmp_path / "spec.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spec.SpecError, match=reason) as error:
        spec.load(path)
    assert str(path) in str(error.value)
