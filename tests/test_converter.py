import math
import re
from pathlib import Path

import pytest

from gerfold import benches, converter, design

CASES = Path(__file__).parent / "cases"
LOG = CASES / "converter_tt.ngspice"
REFLO, LSB, COUNT = 0.69, 0.0125, 64


@pytest.fixture(scope="module")
def chosen():
    return design.load("designs/fold_slice.toml")


def ideal():
    return {level: REFLO + level * LSB for level in range(1, COUNT)}


def log_of(figures):
    """A converter run's log as ngspice prints it, meas line and print line."""
    lines = ["Circuit: * run at tt, 1.5 v, 27 c", ""]
    for name, value in figures.items():
        lines += [f"{name:<20}=  {value:.6e}", f"{name} = {value:.10e}"]
    return "\n".join(lines) + "\n"


def deck_figures(transitions, lsb=LSB, sign=1):
    """What the deck prints from the transitions, with its own LSB and sense."""
    figures = {f"t_m{level:02d}": value for level, value in transitions.items()}
    inl = {level: sign * (value - (REFLO + level * lsb)) / lsb for level, value in transitions.items()}
    dnl = {code: (transitions[code + 1] - transitions[code]) / lsb - 1 for code in range(1, COUNT - 1)}
    figures.update({f"inl_m{level:02d}": value for level, value in inl.items()})
    figures.update({f"dnl_c{code:02d}": value for code, value in dnl.items()})
    figures["inl_lsb"] = max(abs(value) for value in inl.values())
    figures["dnl_lsb"] = max(abs(value) for value in dnl.values())
    return figures


# HAND CALCULATION
def test_one_late_transition_by_hand():
    transitions = ideal()
    transitions[20] += 0.003
    inl, dnl = converter.transfer(transitions, REFLO, LSB, COUNT)
    # 3 mV over a 12.5 mV LSB
    assert inl[20] == pytest.approx(0.24)
    assert dnl[19] == pytest.approx(0.24)
    assert dnl[20] == pytest.approx(-0.24)
    assert all(abs(value) < 1e-9 for level, value in inl.items() if level != 20)
    assert all(abs(value) < 1e-9 for code, value in dnl.items() if code not in (19, 20))
    assert len(inl) == 63 and len(dnl) == 62
    assert converter.worst(inl) == (20, pytest.approx(0.24))


def test_early_transition_is_negative():
    transitions = ideal()
    transitions[5] -= 0.003
    inl, dnl = converter.transfer(transitions, REFLO, LSB, COUNT)
    assert inl[5] == pytest.approx(-0.24)
    assert dnl[4] == pytest.approx(-0.24)
    assert dnl[5] == pytest.approx(0.24)


# WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    figures = dict(list({"a": 0.3, "b": -0.5, "c": 0.1}.items())[::order])
    assert converter.worst(figures) == ("b", -0.5)
    figures = dict(list({"x": 0.21, "y": -0.2}.items())[::order])
    assert converter.worst(figures) == ("x", 0.21)


def test_worst_of_nothing_fails():
    with pytest.raises(converter.ConverterError):
        converter.worst({})


# BAD TRANSITIONS
def test_missing_transition_fails():
    transitions = ideal()
    del transitions[40]
    with pytest.raises(converter.ConverterError, match="level 40"):
        converter.transfer(transitions, REFLO, LSB, COUNT)


def test_two_out_of_order_fail():
    transitions = ideal()
    transitions[30], transitions[31] = transitions[31], transitions[30]
    with pytest.raises(converter.ConverterError, match="out of order at level 31"):
        converter.transfer(transitions, REFLO, LSB, COUNT)


def test_not_a_number_fails():
    transitions = ideal()
    transitions[7] = math.nan
    with pytest.raises(converter.ConverterError):
        converter.transfer(transitions, REFLO, LSB, COUNT)


# RUN LOG
def test_real_log_reads(tmp_path):
    figures = converter.read_log(LOG)
    transitions = converter.transitions_of(figures)
    assert sorted(transitions) == list(range(COUNT))
    assert transitions[1] == pytest.approx(0.70113, abs=1e-4)


def test_missing_log_fails(tmp_path):
    with pytest.raises(converter.ConverterError):
        converter.read_log(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    with pytest.raises(converter.ConverterError, match="no transitions"):
        converter.read_log(path)


@pytest.mark.parametrize("line", ["t_m12 = 7.4?e-01", "inl_m03 = nan", "inl_lsb ="])
def test_garbled_log_fails(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(LOG.read_text() + line + "\n")
    with pytest.raises(converter.ConverterError, match="can't read"):
        converter.read_log(path)


def test_ngspice_error_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.read_text() + "Error: no such vector t_m05\n")
    with pytest.raises(converter.ConverterError, match="ngspice failed"):
        converter.read_log(path)


# SECOND CALCULATION
def test_real_deck_agrees_with_ours():
    figures = converter.read_log(LOG)
    agreed = converter.agreement(figures, REFLO, LSB, COUNT)
    assert len(agreed) == 63 + 62 + 2
    assert all(item.ok for item in agreed)


def test_real_log_by_hand():
    # level 1 of the tt run: 0.70113 V against 0.7025 V
    figures = converter.read_log(LOG)
    inl, _ = converter.transfer(converter.transitions_of(figures), REFLO, LSB, COUNT)
    assert inl[1] == pytest.approx((figures["t_m01"] - 0.7025) / 0.0125)
    assert inl[1] == pytest.approx(-0.11, abs=0.01)


def test_deck_with_twice_the_lsb_fails(tmp_path):
    transitions = ideal()
    transitions[20] += 0.003
    agreed = converter.agreement(deck_figures(transitions, lsb=2 * LSB), REFLO, LSB, COUNT)
    assert not all(item.ok for item in agreed)


def test_deck_with_swapped_sign_fails():
    transitions = ideal()
    transitions[20] += 0.003
    agreed = converter.agreement(deck_figures(transitions, sign=-1), REFLO, LSB, COUNT)
    assert [item.name for item in agreed if not item.ok] == ["inl_m20"]


def test_deck_just_past_the_agreement_fails():
    transitions = ideal()
    figures = deck_figures(transitions)
    figures["inl_m33"] += 0.0101
    agreed = {item.name: item.ok for item in converter.agreement(figures, REFLO, LSB, COUNT)}
    assert not agreed["inl_m33"]
    figures["inl_m33"] -= 0.0002
    agreed = {item.name: item.ok for item in converter.agreement(figures, REFLO, LSB, COUNT)}
    assert agreed["inl_m33"]


def test_deck_without_inl_fails():
    figures = deck_figures(ideal())
    del figures["inl_lsb"]
    with pytest.raises(converter.ConverterError, match="printed no inl_lsb"):
        converter.agreement(figures, REFLO, LSB, COUNT)


# CLOSING CHAIN
def test_slice_crossings_on_the_levels(chosen):
    bottom = converter.slice_levels(chosen, 0)
    top = converter.slice_levels(chosen, 6)
    assert (bottom["a1"], bottom["i1"], bottom["b1"]) == (1, 2, 3)
    assert (top["a4"], top["i4"], top["b4"]) == (61, 62, 63)
    assert bottom["a2"] == 17


def values_at(corner, shift=0.0):
    values = {}
    for slice_pos in (0, 6):
        for output in "aib":
            for fold in range(1, 5):
                values[(f"error_{output}{fold}", f"{corner} slice_pos={slice_pos}")] = shift
    return values


def test_closing_just_past_the_limit(chosen):
    transitions = {level: REFLO + level * LSB for level in range(COUNT)}
    transitions[63] += 0.00026
    transitions[62] += 0.00024
    found = {item.crossing + str(item.slice_pos): item
             for item in converter.closing(chosen, "tt", transitions, values_at("tt"))}
    assert found["b46"].difference == pytest.approx(0.26)
    assert not found["b46"].ok
    assert found["i46"].ok
    assert found["a10"].ok


def test_closing_sense(chosen):
    # the slice reads 0.3 mV late, the converter on time: the converter is 0.3 mV early
    transitions = {level: REFLO + level * LSB for level in range(COUNT)}
    found = converter.closing(chosen, "tt", transitions, values_at("tt", 0.3))
    assert all(item.difference == pytest.approx(-0.3) for item in found)


def test_closing_without_a_slice_row_fails(chosen):
    transitions = {level: REFLO + level * LSB for level in range(COUNT)}
    with pytest.raises(converter.ConverterError, match="error_a1"):
        converter.closing(chosen, "ss_hot", transitions, values_at("tt"))


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nerror_a1,tt slice_pos=0,-1.9x,mV,layout\n")
    with pytest.raises(converter.ConverterError, match="'-1.9x' is not a number"):
        converter.read_values(path)
    path.write_text("row,place,value,unit,netlist\nerror_a1,tt slice_pos=0,-1.9,mV,layout\n")
    with pytest.raises(converter.ConverterError, match="the header is not"):
        converter.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(converter.ConverterError, match="no rows"):
        converter.read_values(path)


# MISMATCH DECK
def test_sample_deck_switches_mismatch_on(tmp_path):
    text = converter.sample_deck("* title\nR1 a 0 1k\n.end\n", "netlist.spice", 7)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text
    assert text.splitlines()[0] == "* title, mismatch sample 7"
    with pytest.raises(converter.ConverterError):
        converter.sample_deck("* title\nR1 a 0 1k\n", "netlist.spice", 7)


# BENCH
def test_converter_deck(chosen):
    text = benches.converter(chosen)
    assert len(re.findall(r"^XS\d ", text, re.M)) == benches.SLICES
    assert re.findall(r"^let lsb = (\S+)", text, re.M) == ["0.0125"]
    searched = re.findall(r"^meas dc t_m(\d\d) when", text, re.M)
    assert sorted(int(level) for level in searched) == list(range(COUNT))


def test_converter_outputs_cover_every_level_once(chosen):
    levels = [level for _, _, marks in benches.converter_outputs(chosen).values() for level in marks]
    assert sorted(levels) == list(range(COUNT))


def test_neighbour_sources_are_grounded(chosen):
    # a source floating across the compensating chain would send its current back into the node
    sources = re.findall(r"^E\w+ (\w+) (\w+) value=\{2\*V\((\w+)\)-V\((\w+)\)\}", benches.converter(chosen), re.M)
    assert len(sources) == 4 * benches.SLICES
    assert all(ground == "0" for _, ground, _, _ in sources)


def test_neighbours_by_hand():
    lines = benches._neighbours(1)
    assert "EKA1P KA1P 0 value={2*V(I0P)-V(B1N)}" in lines
    assert "EKB1N KB1N 0 value={2*V(I2N)-V(F1P)}" in lines
    top = benches._neighbours(benches.SLICES - 1)
    assert "EKB6P KB6P 0 value={2*V(F7P)-V(F6N)}" in top
    bottom = benches._neighbours(0)
    assert "EKA0N KA0N 0 value={2*V(F0N)-V(B0P)}" in bottom


# MISMATCH SUMMARY
def test_sample_summary_by_hand():
    # two samples, level 10 at +1 and -1 mV about its ideal: sigma 1.414 mV
    first, second = ideal(), ideal()
    first[10] += 0.001
    second[10] -= 0.001
    second[63] += 0.01
    summary, (level, spread), (where, bound) = converter.sample_summary(
        [(1, first), (2, second)], REFLO, LSB, COUNT)
    # level 63 at 0 and +10 mV: mean error 5 mV, sigma 7.07 mV
    assert (level, where) == (63, 63)
    assert spread == pytest.approx(3 * 10 / math.sqrt(2))
    assert bound == pytest.approx(5 + 3 * 10 / math.sqrt(2))
    assert summary[0].inl == (10, pytest.approx(0.08)) and summary[0].inside
    assert summary[1].inl == (63, pytest.approx(0.8)) and not summary[1].inside
    below, (level, spread), (where, bound) = converter.sample_summary(
        [(1, first), (2, second)], REFLO, LSB, COUNT, below=60)
    assert (level, where) == (10, 10)
    assert spread == pytest.approx(3 * math.sqrt(2))
    assert bound == pytest.approx(3 * math.sqrt(2))
    assert below[1].inl == (10, pytest.approx(-0.08)) and below[1].inside


def test_sample_just_past_half_an_lsb():
    transitions = ideal()
    transitions[30] += 0.5 * LSB + 0.0001
    summary, _, _ = converter.sample_summary([(1, transitions), (2, ideal())], REFLO, LSB, COUNT)
    assert not summary[0].inside and summary[1].inside


def test_one_sample_is_not_a_spread():
    with pytest.raises(converter.ConverterError):
        converter.sample_summary([(1, ideal())], REFLO, LSB, COUNT)
