# ----------------------------------------------------------------------------
# test_model.py
# Equation model: solvers, stacks, figures and hand checks
# ----------------------------------------------------------------------------

import math
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from arlen_sizer import design, kit, model, tables
from arlen_sizer.devices import Device
from arlen_sizer.model import Corner, ModelError, Stack, Unit
from arlen_sizer.tables import CHARGE, DeviceTable, TableError, TableRangeError, TableSet

ROOT   = Path(__file__).resolve().parents[1]
SLICE  = ROOT / "tests" / "cases" / "tables"
NMOS   = "sg13_lv_nmos"
UNIT   = Device(NMOS, 0.5e-6, 0.5e-6)
KELVIN = 1.380649e-23


def within(actual, expected, rel):
    return math.isfinite(actual) and abs(actual / expected - 1) <= rel


# ---------------------------------------------------------------- synthetic unit
# a weak-inversion device with n UT = 40 mV whose drain saturates over a few UT
GRID = tables.Grid(name="synthetic", widths=(0.5e-6,), lengths=(0.5e-6,), vsb=(0.0, 0.2, 0.4, 0.8),
                   vds=(0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 1.2), vgs_start=-0.6, vgs_stop=1.2,
                   vgs_step=0.05, gm_id=())
SLOPE, UT, SPECIFIC = 0.040, 0.0259, 1e-9


def synthetic_unit(gate=1e-15):
    head = {"device": NMOS, "section": "mos_tt", "process": "tt", "temperature": 27, "grid": asdict(GRID)}
    w, l, b, d, g = np.meshgrid(GRID.widths, GRID.lengths, GRID.vsb, GRID.vds, GRID.vgs, indexing="ij")
    # the body factor that makes the unit's current the difference of its forward parts
    forward = SPECIFIC * np.exp((g - (SLOPE / UT - 1) * b) / SLOPE)
    channel = forward * (1 - np.exp(-d / UT))
    data = {name: np.full(GRID.shape(), 1e-30) for name in tables.QUANTITIES}
    data.update({"id": channel, "id_channel": channel, "ib": np.full(GRID.shape(), -1e-18),
                 "igc": np.full(GRID.shape(), gate)})
    return Unit(DeviceTable(head, data, None), UNIT)


def test_a_unit_reads_the_table_at_a_grid_point():
    unit = synthetic_unit()
    expected = SPECIFIC * math.exp(0.2 / SLOPE) * (1 - math.exp(-0.6 / UT))
    assert within(unit.current(0.2, 0.6, 0.0), expected, 1e-9)


def test_a_threshold_shift_moves_the_current_by_its_slope():
    unit = synthetic_unit()
    shifted = unit.shifted(vt_shift=0.01)
    assert within(shifted.current(0.2, 0.6, 0.0) / unit.current(0.2, 0.6, 0.0), math.exp(-0.01 / SLOPE), 1e-6)


def test_a_current_factor_scales_the_drain_current_but_not_the_gate_current():
    unit = synthetic_unit()
    scaled = unit.shifted(current_factor=1.1)
    assert within(scaled.current(0.2, 0.6, 0.0), 1.1 * unit.current(0.2, 0.6, 0.0), 1e-12)
    assert scaled.gate(0.2, 0.6, 0.0) == unit.gate(0.2, 0.6, 0.0)


def test_below_the_lowest_vds_the_current_falls_straight_to_zero():
    unit = synthetic_unit()
    assert within(unit.current(0.2, 0.005, 0.0), 0.5 * unit.current(0.2, 0.01, 0.0), 1e-12)


def test_a_shifted_unit_below_the_lowest_vds_reads_the_unshifted_unit_at_vgs_less_the_shift():
    unit = synthetic_unit()
    shifted = unit.shifted(vt_shift=0.05)
    assert within(shifted.current(0.3, 0.005, 0.0), unit.current(0.25, 0.005, 0.0), 1e-12)


def test_a_negative_vds_is_refused():
    with pytest.raises(ModelError, match="negative"):
        synthetic_unit().current(0.2, -0.01, 0.0)


def test_a_gate_voltage_past_the_grid_is_refused():
    with pytest.raises(TableRangeError, match="VGS = 1.25 V is outside"):
        synthetic_unit().current(1.25, 0.6, 0.0)


def test_a_source_voltage_past_the_grid_is_refused():
    with pytest.raises(TableRangeError, match="VSB = 0.85 V is outside"):
        synthetic_unit().current(0.2, 0.6, 0.85)


def test_a_unit_between_grid_points_follows_the_exponential_exactly():
    # the log-scale interpolation is exact for a current that is exponential in VGS and VSB
    unit = synthetic_unit()
    expected = SPECIFIC * math.exp((0.2137 - (SLOPE / UT - 1) * 0.31) / SLOPE) * (1 - math.exp(-0.6 / UT))
    assert within(unit.current(0.2137, 0.6, 0.31), expected, 1e-9)


@pytest.mark.parametrize("point, axis", [((1.2 + 1e-9, 0.6, 0.0), "VGS"), ((0.2, 1.2 + 1e-9, 0.0), "VDS"),
                                         ((0.2, 0.6, 0.8 + 1e-9), "VSB"), ((-0.6 - 1e-9, 0.6, 0.0), "VGS"),
                                         ((0.2, 0.6, -1e-9), "VSB")])
def test_a_point_just_past_the_grid_edge_is_refused_naming_its_axis(point, axis):
    with pytest.raises(TableRangeError, match=f"{axis} = .* is outside the grid"):
        synthetic_unit().value("id", *point)


def test_a_point_on_the_grid_edge_is_read():
    unit = synthetic_unit()
    assert unit.current(1.2, 1.2, 0.8) > unit.current(1.15, 1.2, 0.8) > 0


def test_a_table_with_a_value_that_is_not_a_number_is_refused():
    head = {"device": NMOS, "section": "mos_tt", "process": "tt", "temperature": 27, "grid": asdict(GRID)}
    data = {name: np.full(GRID.shape(), 1e-12) for name in tables.QUANTITIES}
    data["igc"][0, 0, 1, 2, 3] = np.nan
    with pytest.raises(ModelError, match="igc holds a value that is not a finite number"):
        Unit(DeviceTable(head, data, None), UNIT)


def test_a_truncated_table_file_is_refused(tmp_path):
    for path in SLICE.iterdir():
        text = path.read_text()
        (tmp_path / path.name).write_text(text[: len(text) // 2] if path.name == "sg13_lv_nmos_tt_27C.json" else text)
    with pytest.raises(TableError, match="truncated or garbled"):
        model.unit_current(TableSet(tmp_path), model.TYPICAL, NMOS, 0.3, 0.6)


def test_the_channel_current_below_the_grid_follows_the_subthreshold_slope():
    unit = synthetic_unit()
    expected = SPECIFIC * math.exp(-0.7 / SLOPE) * (1 - math.exp(-0.2 / UT))
    assert within(unit.channel(-0.7, 0.2, 0.0), expected, 1e-6)


# ---------------------------------------------------------------- stacks
def test_a_stack_of_one_is_the_unit():
    unit = synthetic_unit()
    assert Stack(unit, 1, 3).current(0.2, 0.0, 0.6) == pytest.approx(3 * unit.current(0.2, 0.6, 0.0), rel=1e-12, abs=0)


def test_a_saturated_weak_inversion_stack_carries_the_unit_current_over_its_length():
    # EKV in weak inversion: n series units carry the forward current of one unit over n
    unit = synthetic_unit()
    stack = Stack(unit, 4)
    assert within(stack.current(0.2, 0.0, 0.6), SPECIFIC * math.exp(0.2 / SLOPE) / 4, 0.02)


def test_a_chain_in_triode_follows_its_conductance():
    unit = synthetic_unit()
    chain = Stack(unit, 10, direct_top=False)
    small = 1e-3
    middle = 0.1 + 0.5 * small
    conductance = unit.channel(0.3 - middle, 0.01, middle) / 0.01 / 10
    assert within(chain.current(0.3, 0.1, 0.1 + small), conductance * small, 1e-3)


def test_a_stack_current_changes_sign_with_its_ends():
    unit = synthetic_unit()
    stack = Stack(unit, 3)
    assert stack.current(0.2, 0.6, 0.0) == pytest.approx(-stack.current(0.2, 0.0, 0.6))
    assert stack.current(0.2, 0.3, 0.3) == 0.0


def test_the_drain_end_loses_its_share_of_an_even_gate_current():
    # a current spread evenly along a uniform channel leaves half through each end
    unit = synthetic_unit(gate=1e-14)
    chain = Stack(unit, 20, direct_top=False)
    gate, _, loss = chain.leakage(0.3, 0.1, 0.1 + 1e-3)
    assert within(gate, 20 * 1e-14, 1e-6)
    assert within(loss, 0.5 * gate, 0.02)


def test_a_diode_stack_carries_the_current_asked_for():
    stack = Stack(synthetic_unit(), 2, 5)
    voltage = stack.diode(1e-8, "test diode")
    assert within(stack.current(voltage, 0.0, voltage), 1e-8, 1e-6)


# ---------------------------------------------------------------- solvers
def test_the_root_finder_needs_a_sign_change():
    with pytest.raises(ModelError, match="no solution between 0 and 1"):
        model.root(lambda x: x + 1, 0.0, 1.0, "test")


@pytest.mark.parametrize("guess", [0.031, 0.9, 0.001, 0.5, None])
def test_a_search_from_a_guess_finds_the_root_of_the_whole_interval(guess):
    # near, far above, far below, on the flat side of the exponential, and none
    function = lambda x: math.exp(x / 0.03) - 10  # noqa: E731
    found = model.root_near(function, guess, 0.0, 1.0, "test")
    assert found == pytest.approx(0.03 * math.log(10), abs=1e-8)


def test_a_search_from_a_guess_keeps_a_slope_for_the_next_search():
    memory = {}
    model.root_near(lambda x: x - 0.3, 0.2, 0.0, 1.0, "test", memory=memory)
    assert memory["slope"] == pytest.approx(1.0)
    calls = []

    def counted(x):
        calls.append(x)
        return x - 0.31

    assert model.root_near(counted, 0.3, 0.0, 1.0, "test", memory=memory) == pytest.approx(0.31, abs=1e-12)
    assert len(calls) <= 3


def test_a_search_from_a_guess_without_a_root_fails_naming_what_it_sought():
    with pytest.raises(ModelError, match="test node: no solution between 0 and 1"):
        model.root_near(lambda x: x + 1, 0.5, 0.0, 1.0, "test node")


def test_the_root_finder_finds_an_exponential_root():
    assert model.root(lambda x: math.exp(x / 0.03) - 10, 0.0, 1.0, "test") == pytest.approx(0.03 * math.log(10), abs=1e-7)


# ---------------------------------------------------------------- range measurement
def sweep(slope_change_low, slope_change_high):
    """Outputs whose slope is 1 inside +-0.3 V and steps to the given changes beyond it."""
    inputs = np.round(np.arange(-0.5, 0.5001, 0.01), 10)
    slopes = np.where(inputs > 0.3, 1 + slope_change_high, np.where(inputs < -0.3, 1 + slope_change_low, 1.0))
    outputs = np.concatenate(([0.0], np.cumsum(0.5 * (slopes[1:] + slopes[:-1]) * 0.01)))
    return inputs, outputs


def test_a_slope_change_just_inside_the_limit_keeps_the_whole_sweep():
    assert model.span(*sweep(0.19, -0.19)) == pytest.approx(1.0)


def test_a_slope_change_just_past_the_limit_ends_the_span():
    assert model.span(*sweep(0.21, 0.0)) < 1.0
    assert model.span(*sweep(0.0, -0.21)) < 1.0


def test_the_span_does_not_depend_on_which_side_fails():
    assert model.span(*sweep(0.5, 0.0)) == pytest.approx(model.span(*sweep(0.0, 0.5)))


def test_a_garbled_sweep_fails():
    inputs, outputs = sweep(0.0, 0.0)
    outputs[10] = float("nan")
    with pytest.raises(ModelError, match="not a number"):
        model.span(inputs, outputs)
    with pytest.raises(ModelError, match="zero input"):
        model.span(inputs[60:], outputs[60:])
    with pytest.raises(ModelError, match="three inputs"):
        model.span([0.0], [0.0])


def test_joined_halves_that_start_at_an_output_offset_keep_it_at_the_centre():
    # 43 fA, the typical bench's output current at balance
    up = [43e-15 + k * 1e-13 for k in range(6)]
    down = [43e-15 - k * 1e-13 for k in range(6)]
    inputs, outputs = model.join_halves(up, down, 0.01)
    assert inputs[5] == 0.0
    assert outputs[5] == pytest.approx(43e-15, rel=1e-12, abs=0)
    assert outputs[0] == pytest.approx(down[-1], abs=0) and outputs[-1] == pytest.approx(up[-1], abs=0)


@pytest.mark.parametrize("up_start, down_start", [(43e-15, 43.2e-15), (43.2e-15, 43e-15)])
def test_joined_halves_take_the_mean_of_two_starts_that_agree(up_start, down_start):
    up = [up_start + k * 1e-13 for k in range(6)]
    down = [down_start - k * 1e-13 for k in range(6)]
    assert model.join_halves(up, down, 0.01)[1][5] == pytest.approx(43.1e-15, rel=1e-12, abs=0)


def test_halves_of_unequal_length_are_refused():
    with pytest.raises(ModelError, match="hold 3 and 2 points"):
        model.join_halves([0.0, 1.0, 2.0], [0.0, -1.0], 0.01)


# ---------------------------------------------------------------- kit figures
def test_mismatch_of_a_group_follows_its_gate_area():
    vt, factor = kit.mismatch(NMOS)
    group = model.Group("M1a", UNIT, 4)
    sigma_vt, sigma_factor = group.sigmas()
    assert sigma_vt == pytest.approx(vt / math.sqrt(4 * 0.25))
    assert sigma_factor == pytest.approx(factor / math.sqrt(4 * 0.25))


def test_the_gmc_capacitor_is_its_area_and_edge_at_each_corner():
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    side = point.gmc.capacitor_w * 1e6
    for cap, scale in (("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)):
        hand = scale * 1.5e-15 * side * side + 40e-18 * 4 * side
        assert within(model.capacitance(point, Corner("c", "tt", 27, 1.2, cap)), hand, 1e-9)


def test_a_capacitor_corner_that_does_not_exist_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.cmim("nokit")


def test_a_corner_between_table_temperatures_is_refused():
    with pytest.raises(ModelError, match="not a whole degree"):
        Corner("warm", "tt", 26.5, 1.2).table_temperature


def test_the_inversion_level_follows_the_ekv_interpolation():
    ut = 0.0259
    # gm/ID = (1 - exp(-sqrt(IC))) / sqrt(IC) / (n UT) at IC = 1
    gm_id = (1 - math.exp(-1)) / (1.3 * ut)
    assert model.inversion(gm_id, ut) == pytest.approx(1.0, rel=1e-6)
    assert model.inversion(1 / (1.3 * ut), ut) == 0.0


# ---------------------------------------------------------------- range sweeps
def test_the_shortest_legal_sweep_spans_20_mv():
    assert model.span([-0.01, 0.0, 0.01], [-1.0, 0.0, 1.0]) == pytest.approx(0.02)


def test_a_sweep_of_two_points_is_refused():
    with pytest.raises(ModelError, match="at least three inputs"):
        model.span([0.0, 0.01], [0.0, 1.0])


# ---------------------------------------------------------------- report
def test_a_figure_that_fails_is_not_found_and_the_others_stay():
    report = model.Report()
    report.add("gm", lambda: 5e-12, str)

    def fails():
        raise ModelError("M16 gate line: no solution")

    report.add("full scale", fails, str)
    report.add("full scale over node", lambda scale, gm: scale / gm, str, "full scale", "gm")
    report.add("INN current over gm", lambda gm: 1e-13 / gm, lambda v: f"{v:.3g}", "gm")
    shown = {figure.name: figure for figure in report.figures}
    assert shown["gm"].found and shown["INN current over gm"].text == "0.02"
    assert shown["full scale"].reason == "M16 gate line: no solution"
    assert shown["full scale over node"].reason == "needs the full scale, which was not found"


def test_a_crash_in_a_figure_is_not_taken_for_a_missing_figure():
    report = model.Report()
    with pytest.raises(ZeroDivisionError):
        report.add("gm", lambda: 1 / 0, str)


# ---------------------------------------------------------------- missing tables
def test_a_missing_table_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no table manifest"):
        TableSet(tmp_path / "none")


def test_a_table_that_the_folder_lacks_fails(tmp_path):
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    with pytest.raises(TableError, match=r"is missing; run arlen-sizer tables --slice \(make table-slice\)"):
        model.predict(point, TableSet(SLICE), Corner("ss_cold", "ss", -20, 1.2))


def test_tables_of_another_grid_are_refused_with_the_reason():
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    with pytest.raises(ModelError, match=r"slice grid, whose VDS starts at 0.05 V and VSB ends at 0.4 V.*"
                                         r"arlen-sizer tables --design .*lowgm_ota.toml builds"):
        model.Circuit(point, TableSet(SLICE), model.TYPICAL)


def test_a_unit_outside_the_grid_names_the_command_that_builds_its_tables(monkeypatch):
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    # past the reach check, the slice's one width of 0.5 um holds no unit of another width
    monkeypatch.setattr(model.Circuit, "check_reach", lambda self, table: None)
    with pytest.raises(ModelError, match=r"M5: id: width = 0.15 um is below the grid's lower bound 0.5 um.*no 0.15/4 um unit\. "
                                         r"arlen-sizer tables --design .*lowgm_ota.toml builds"):
        model.Circuit(point, TableSet(SLICE), model.TYPICAL)


# ---------------------------------------------------------------- noise
def test_white_noise_of_a_slice_unit_is_its_ratio_to_2qi():
    table = TableSet(SLICE).table(NMOS, "tt", 27)
    unit = Unit(table, UNIT)
    stack = Stack(unit, 1)
    current, gm_id = 16.6e-9, 25.0
    ratio = table.noise_ratio(UNIT.w, UNIT.l, gm_id, "white", 0.6)
    level = model.spectrum(stack, current, gm_id, 0.6, np.array([1e6]))[0]
    # far above the flicker corner only the white part is left
    assert within(level, ratio * 2 * CHARGE * current, 0.02)
    assert 0.5 < ratio < 1.5
