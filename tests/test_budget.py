import math

import pytest

from gerfold import budget, design, mismatch
from gerfold.tables import TableError
from synthetic_tables import Tables

DESIGN = "tests/cases/first_slice.toml"
EXTRACTED = "tests/cases/budget_extracted.spice"


@pytest.fixture(scope="module")
def chosen():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def tt_slice(chosen):
    return budget.Slice(chosen, Tables(), budget.corners()["tt"], 0)


@pytest.fixture(scope="module")
def a2(tt_slice):
    return tt_slice.terms("a", 2)


# RELATIONS AGAINST HAND CALCULATIONS
def test_slope_relation():
    # g 20, 14 uA, R_L 30 kOhm, R_int 2 R_L: 20 x 7 uA x 30 kOhm x 2/3
    assert budget.relation("slope", 20, 14e-6, 30e3, 60e3) == pytest.approx(2.8, rel=1e-9)


def test_gain_bandwidth_relation():
    # the plan's first-slice point: about 48 MHz V/V
    value = budget.relation("gain_bandwidth", 20, 14e-6, 462e-15)
    assert value == pytest.approx(20 * 14e-6 / (4 * math.pi * 462e-15), rel=1e-9)
    assert value / 1e6 == pytest.approx(48.2, abs=0.1)


def test_pole_relation():
    assert budget.relation("pole", 20e3, 450e-15) / 1e6 == pytest.approx(17.68, abs=0.01)


def test_tap_drive_without_and_with_decoupling():
    # 43 kOhm, Cx 0.96 pF, a common source that follows VIN by one half, at 30 MHz:
    # s R Cf = j 3.890, 1 + s R Cx = 1 + j 7.781, drive = 1 - j3.890 / (1 + j7.781)
    drive = budget.relation("tap_drive", 43e3, 0.96e-12, 0.48e-12, 0.0, 30e6)
    assert drive.real == pytest.approx(0.5082, abs=2e-4)
    assert drive.imag == pytest.approx(-0.0632, abs=2e-4)
    assert abs(drive) == pytest.approx(0.5121, abs=2e-4)
    # at DC the tap is held and the drive is whole
    assert abs(budget.relation("tap_drive", 43e3, 0.96e-12, 0.48e-12, 0.0, 1.0)) == pytest.approx(1, abs=1e-6)
    # far above both corners the drive is 1 - Cf / (Cd + Cx); 1 pF of Cd leaves 0.755 of it
    high = budget.relation("tap_drive", 43e3, 0.96e-12, 0.48e-12, 1e-12, 1e12)
    assert abs(high) == pytest.approx(1 - 0.48 / 1.96, abs=1e-3)
    at_30 = abs(budget.relation("tap_drive", 43e3, 0.96e-12, 0.48e-12, 1e-12, 30e6))
    assert abs(drive) < at_30 < 0.8


def test_interpolated_bandwidth_adds_time_constants():
    tau_direct = 1 / (2 * math.pi * 17e6)
    value = budget.relation("interpolated_bandwidth", tau_direct, 0.55 * tau_direct)
    assert value / 1e6 == pytest.approx(17 / 1.55, rel=1e-9)


def test_inl_sum_by_hand():
    # 0.4 V x 0.2 %, 4.6 mV, 3.75 mV over the least slope 3
    value = budget.inl([0.001, -0.002], [1e-3, -4.6e-3], [3.75e-3, -1e-3], [3.2, 3.0], 0.8)
    assert value == pytest.approx(0.8e-3 + 4.6e-3 + 1.25e-3, rel=1e-9)
    # the same terms in the other order give the same worst
    again = budget.inl([-0.002, 0.001], [-4.6e-3, 1e-3], [-1e-3, 3.75e-3], [3.0, 3.2], 0.8)
    assert again == pytest.approx(value, rel=1e-12)


def test_inl_without_terms_fails():
    with pytest.raises(budget.BudgetError, match="no folder terms"):
        budget.inl([0.001], [], [1e-3], [3.0], 0.8)


# PICKING A WORST
@pytest.mark.parametrize("order", [("ff_cold", "ff_hot"), ("ff_hot", "ff_cold")])
def test_worst_supply_corner_in_both_orders(order):
    figures = {"ff_cold": 204.0, "ff_hot": 198.0}
    found = {corner: {"0": {"supply_peak_ua": figures[corner]}} for corner in order}
    assert budget.worst_supply(found) == ("ff_cold", "0", 204.0)
    figures = {"ff_cold": 198.0, "ff_hot": 225.0}
    found = {corner: {"0": {"supply_peak_ua": figures[corner]}} for corner in order}
    assert budget.worst_supply(found) == ("ff_hot", "0", 225.0)


@pytest.mark.parametrize("items", [[("bw_a2", 15.6), ("bw_i2", 9.1)], [("bw_i2", 9.1), ("bw_a2", 15.6)]])
def test_binding_pole_is_the_least_in_both_orders(items):
    assert budget.worst(dict(items), largest=False) == ("bw_i2", 9.1)
    assert budget.worst(dict(items)) == ("bw_a2", 15.6)


@pytest.mark.parametrize("devices", [[(0.30, 0.10), (0.25, 0.12)], [(0.25, 0.12), (0.30, 0.10)]])
def test_least_headroom_in_both_orders(devices):
    # the second device has the smaller VDS and the larger VDSAT
    assert budget.least_margin(devices) == (0.25, 0.12)


def test_least_headroom_is_the_margin_not_the_vds():
    assert budget.least_margin([(0.30, 0.25), (0.20, 0.10)]) == (0.30, 0.25)
    assert budget.least_margin([(0.20, 0.10), (0.30, 0.25)]) == (0.30, 0.25)


def test_worst_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst({})


# NETWORK
def test_network_pole_by_hand():
    net = budget.Network()
    net.resistor("x", None, 10e3)
    net.capacitor("x", None, 1e-12)
    pole = budget._corner_frequency(lambda f: abs(net.impedance(f)[0, 0]))
    assert pole == pytest.approx(1 / (2 * math.pi * 10e3 * 1e-12), rel=0.005)


def test_distributed_string_loads_its_node_by_a_third():
    net = budget.Network()
    net.string("s", "x", None, 30e3, 300e-15)
    admittance = 1 / net.impedance(1e4)[0, 0]
    assert admittance.real == pytest.approx(1 / 30e3, rel=1e-6)
    assert admittance.imag / (2 * math.pi * 1e4) == pytest.approx(100e-15, rel=0.03)


def test_network_refuses_a_zero_resistor():
    with pytest.raises(budget.BudgetError):
        budget.Network().resistor("x", None, 0.0)


# THE SLICE ON A SYNTHETIC TABLE
def test_tap_resistance_by_hand(tt_slice):
    # T16: 33 units above REFLO, 31 below REFHI, both ends held
    unit = tt_slice.unit
    assert tt_slice.tap_resistance[16] == pytest.approx(unit * 33 * 31 / 64, rel=1e-12)
    # TM8: one unit above REFBOT, 15 below REFLO
    assert tt_slice.tap_resistance[-8] == pytest.approx(unit * 1 * 15 / 16, rel=1e-12)


def test_tap_voltages_follow_the_ladder(chosen, tt_slice):
    for tap in chosen.used_taps:
        assert tt_slice.tap_voltage[tap] == pytest.approx(chosen.tap_voltage(tap), abs=1e-12)


def test_active_pair_moves_the_crossing_by_its_threshold(chosen, a2):
    sigma = mismatch.vt_sigma(chosen.pair.model, chosen.pair.w, chosen.pair.l) * 1000
    # the VIN device moves the crossing by +sigma, the reference device by -sigma, less what
    # folder B's pair 2 (25 mV away) adds to the slope
    assert a2["shifts"]["XFA/MI2"] == pytest.approx(sigma, rel=0.2)
    assert a2["shifts"]["XFA/MR2"] == pytest.approx(-a2["shifts"]["XFA/MI2"], rel=0.02)
    assert a2["pair"] > sigma


def test_slope_sign_follows_the_fold(tt_slice):
    # odd pairs steer VIN's side to OUTN, so a1 rises and a2 falls
    assert tt_slice.terms("a", 1)["slope"] > 0
    assert tt_slice.terms("a", 2)["slope"] < 0


def test_slope_against_the_relation(tt_slice, a2):
    x = a2["x_v"]
    _, pairs, _ = tt_slice.solve(x)
    state = pairs["a"][2][4]
    g_pair = state.gm_in / state.i_in
    # the relation ignores the gds of the drains and B's pair, so it is held to 10 %
    estimate = budget.relation("slope", g_pair, state.i_tail, tt_slice.r_load, tt_slice.r_ring)
    assert abs(a2["slope"]) == pytest.approx(estimate, rel=0.10)


def test_gain_bandwidth_is_the_product(a2):
    assert a2["gbw_mhz"] == pytest.approx(abs(a2["slope"]) * a2["f_a_mhz"], rel=1e-9)


def test_load_string_sigma_by_hand(chosen, tt_slice, a2):
    # one load string moves the crossing by its current times its sigma, seen through the
    # node's differential impedance, over the slope
    x = a2["x_v"]
    volts, _, _, index, z = tt_slice.small_signal(x)
    current = (tt_slice.vdd - volts["ap"]) / tt_slice.r_load
    sigma = mismatch.unit_sigma(chosen.unit_model, chosen.unit_l, tt_slice.unit_head,
                                tt_slice.unit_body) / math.sqrt(chosen.load_units)
    sense = z[index["ap"], index["ap"]] - z[index["an"], index["ap"]]
    expected = current * sigma * sense / a2["slope"] * 1000
    assert a2["shifts"]["R(outa_p,vdd)"] == pytest.approx(expected, rel=1e-6)
    assert abs(expected) == pytest.approx(current * sigma * 20e3 / abs(a2["slope"]) * 1000, rel=0.15)


def test_supply_is_the_sum_of_its_parts(chosen, tt_slice):
    x = 0.9
    _, pairs, _ = tt_slice.solve(x)
    tails = sum(st.i_tail for folder in "ab" for *_, st in pairs[folder])
    ladder = 0.8 / (64 * tt_slice.unit)
    # IBIAS, the amplifier's tail at half of it, and the loop's diode, string and bleed sink
    cell = 2e-6 * 1.5 + tt_slice.i_diode + tt_slice.i_string + tt_slice.i_sink
    assert tt_slice.supply(x) == pytest.approx(tails + cell + ladder, rel=1e-9)
    assert tt_slice.supply_peak() >= tt_slice.supply(x) - 1e-12


def test_string_current_follows_the_unit_resistor(chosen, tt_slice):
    # the bias string holds one fold of the ladder, 8 x 25 mV, across its units
    assert tt_slice.i_string == pytest.approx(0.2 / (chosen.bias_units * tt_slice.unit), rel=1e-12)
    assert chosen.string_current(tt_slice.unit) == tt_slice.i_string


def test_systematic_parts_add_up(a2):
    parts = sum(a2[f"zc_{part}_mv"] for part in ("residual", "dibl", "dummy"))
    assert a2["zc_other_mv"] == pytest.approx(a2["zc_mv"] - parts, abs=1e-12)
    # the linear split holds the error it splits to within a tenth of a millivolt
    assert abs(a2["zc_other_mv"]) < 0.1


def test_top_headroom_is_the_lesser_device(tt_slice):
    vds, vdsat = tt_slice.top_headroom("a")
    x = tt_slice.crossing("a", 4)
    volts, pairs, _ = tt_slice.solve(x)
    _, tap, node_in, node_ref, state = pairs["a"][4]
    assert vds == pytest.approx(min(volts[node_in], volts[node_ref]) - state.vs, abs=1e-9)
    assert 0 < vdsat < vds


def test_every_held_term_is_computed(chosen, a2):
    for term in budget.held_terms("a2", chosen):
        assert term in a2, term


def test_every_shift_has_a_group(a2):
    for name in a2["shifts"]:
        assert budget.group_of(name, 2) in budget.GROUPS, name
    with pytest.raises(budget.BudgetError):
        budget.group_of("XFA/QX1", 2)


# MISSING AND GARBLED INPUTS
def test_device_not_in_the_tables(chosen):
    other = design.Design(**{**chosen.__dict__, "pair": design.Mos("sky130_fd_pr__nfet_01v8_nokit",
                                                                   50.0, 2.0, 10)})
    with pytest.raises(TableError, match="nokit"):
        budget.Slice(other, Tables(), budget.corners()["tt"], 0)


def test_corner_not_in_the_tables(chosen):
    with pytest.raises(TableError):
        budget.Slice(chosen, Tables(), budget.corners()["ff_cold"], 0)


def test_missing_limits_file(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.corners(str(tmp_path / "none.toml"))


def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(budget.BudgetError, match="No such file"):
        budget.parasitics(str(tmp_path / "none.spice"))


def test_garbled_capacitor_line(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("X0 OUTA_P VIN S VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=0.725 pd=5.29\n"
                    "C1 OUTA_P VSS twelve\n")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.parasitics(str(path))


def test_netlist_without_devices(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("C1 OUTA_P VSS 1f\n")
    with pytest.raises(budget.BudgetError, match="no MOS devices"):
        budget.parasitics(str(path))


def test_parasitics_of_a_small_extraction():
    found = budget.parasitics(EXTRACTED)
    # 10 fF to VSS and 5 fF to VIN on OUTA_P, 3 fF between OUTA_P and OUTA_N, 2 fF on T16
    assert found["wiring"]["ap"] == pytest.approx(15e-15)
    assert found["coupling"]["a"] == pytest.approx(3e-15)
    assert found["wiring"]["t16"] == pytest.approx(2e-15)
    # two fingers of 5 um on OUTA_P, each with its shared drain
    assert [entry[1:] for entry in found["diffusion"]["ap"]] == [(5.0, 0.725, 5.29), (5.0, 0.725, 5.29)]


# AGREEMENT
def _pair(chosen, measured_scale=1.0, zc=0.1):
    terms = {term: 1.0 for term in budget.held_terms("a2", chosen)}
    terms["zc_mv"] = zc
    predicted = {"tt": {"0": {"a2": dict(terms)}}}
    measured = {"tt": {"0": {"a2": {k: v * measured_scale for k, v in terms.items()}}}}
    measured["tt"]["0"]["a2"]["zc_mv"] = 0.0
    held = {"corners": ("tt",), "slice_pos": ("0",), "crossings": ("a2",)}
    return predicted, measured, held


@pytest.mark.parametrize("scale, held", [(1.0 / 1.24, True), (1.0 / 1.26, False),
                                         (1.0 / 0.76, True), (1.0 / 0.74, False)])
def test_agreement_band_just_inside_and_past(chosen, scale, held):
    predicted, measured, which = _pair(chosen, scale)
    rows = budget.compare(predicted, measured, chosen, which)
    assert {row[6] for row in rows if row[3] != "zc_mv"} == {held}


@pytest.mark.parametrize("zc, held", [(0.24, True), (0.26, False), (-0.24, True), (-0.26, False)])
def test_near_zero_error_is_held_to_a_quarter_of_the_limit(chosen, zc, held):
    predicted, measured, which = _pair(chosen, 1.0, zc)
    rows = budget.compare(predicted, measured, chosen, which)
    assert [row[6] for row in rows if row[3] == "zc_mv"] == [held]


def test_opposite_sign_fails_the_band():
    assert not budget.agree(-2.7, 2.7)
    assert budget.agree(2.7, 2.7)


def test_missing_term_fails(chosen):
    predicted, measured, which = _pair(chosen)
    del measured["tt"]["0"]["a2"]["bw_mhz"]
    with pytest.raises(budget.BudgetError, match="decomposition has no bw_mhz"):
        budget.compare(predicted, measured, chosen, which)
    predicted, measured, which = _pair(chosen)
    del predicted["tt"]["0"]["a2"]["tails"]
    with pytest.raises(budget.BudgetError, match="budget has no tails"):
        budget.compare(predicted, measured, chosen, which)


def test_missing_crossing_fails(chosen):
    predicted, measured, which = _pair(chosen)
    del measured["tt"]["0"]["a2"]
    with pytest.raises(budget.BudgetError, match="no terms for tt"):
        budget.compare(predicted, measured, chosen, which)


def test_tap_names_of_the_held_terms(chosen):
    names = budget.held_terms("i3", chosen)
    for tap in (chosen.taps_a[2], chosen.taps_b[2]):
        assert f"r_tap{tap}_kohm" in names


# COMMAND
def test_command_without_tables_fails(tmp_path, capsys):
    from gerfold.cli import main
    assert main(["budget", "--tables", str(tmp_path / "none")]) == 1
    assert "make tables" in capsys.readouterr().err


def test_garbled_decomposition_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{not json")
    with pytest.raises(budget.BudgetError, match="not a decomposition"):
        budget.measured(str(path))
    path.write_text('{"runs": [{"corner": "tt"}]}')
    with pytest.raises(budget.BudgetError, match="without corner"):
        budget.measured(str(path))
    path.write_text('{"design": "x"}')
    with pytest.raises(budget.BudgetError, match="no runs"):
        budget.measured(str(path))


def test_agreement_table_marks_the_misses(chosen):
    predicted, measured, which = _pair(chosen, 1.0 / 1.3)
    text = budget.agreement_table(budget.compare(predicted, measured, chosen, which), "t", "made here")
    assert text.startswith(".. Generated by made here")
    assert text.count("- MISS") == len(budget.held_terms("a2", chosen)) - 1


@pytest.mark.parametrize("zeros, expected", [((-0.030, 0.050), -0.030), ((0.030, -0.050), 0.030)])
def test_crossing_nearest_the_ideal_of_two(chosen, zeros, expected):
    model = budget.Slice(chosen, Tables(), budget.corners()["tt"], 0)
    ideal = model.ideal("a", 2)
    first, second = (ideal + zero for zero in zeros)
    model.differential = lambda output, x: (x - first) * (x - second)
    assert model.crossing("a", 2) == pytest.approx(ideal + expected, abs=1e-6)


def test_decoupling_restores_the_tap_drive(chosen, tt_slice):
    plain = tt_slice.terms("a", 3)
    decoupled = budget.Slice(chosen, Tables(), budget.corners()["tt"], 0, decoupling=2e-12).terms("a", 3)
    assert decoupled["drive_tap16_30"] > plain["drive_tap16_30"]
    assert decoupled["bw_mhz"] > plain["bw_mhz"]
    # the tap's own pole falls with the extra capacitance
    assert decoupled["f_tap16_mhz"] < plain["f_tap16_mhz"]
