# ----------------------------------------------------------------------------
# test_study.py
# Measurements, bounds and run failures of the sizing study
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arlen_sizer import compare, design, model, study
from arlen_sizer.ngspice import SimulationError
from arlen_sizer.study import Config, StudyError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
STEP  = study.SWEEP_STEP


# ---------------------------------------------------------------- offset sigma
def test_offset_sigma_of_four_samples():
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over 3
    assert study.offset_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


@pytest.mark.parametrize("samples", [[], [0.1]])
def test_offset_sigma_refuses_fewer_than_two_samples(samples):
    with pytest.raises(StudyError, match="two samples or more"):
        study.offset_sigma(samples)


@pytest.mark.parametrize("bad", [math.nan, math.inf, True, "0.1"])
def test_offset_sigma_refuses_a_sample_that_is_not_a_number(bad):
    with pytest.raises(StudyError, match="not a finite number"):
        study.offset_sigma([0.1, bad, 0.2])


# ---------------------------------------------------------------- range
def halves(slope_beyond, corner=0.2, span=0.5, scale=1.0):
    """Two centre-out halves of a current with slope 1 up to the corner and slope_beyond past it."""
    points = round(span / STEP)

    def current(x):
        inside = min(abs(x), corner)
        return math.copysign(inside + slope_beyond * (abs(x) - inside), x) * scale

    return ([current(k * STEP) for k in range(points + 1)], [current(-k * STEP) for k in range(points + 1)])


def test_range_holds_the_whole_sweep_just_inside_twenty_percent():
    up, down = halves(1.19)
    figures = study.sweep_figures(up, down, 1.0)
    assert figures["range"] == pytest.approx(1.0)
    assert figures["gm"] == pytest.approx(1.0)


def test_range_ends_at_the_corner_just_past_twenty_percent():
    up, down = halves(1.21)
    # the point at the corner holds on the mean of both slopes, the next one does not
    assert study.sweep_figures(up, down, 1.0)["range"] == pytest.approx(0.4)


def test_gm_and_full_scale_are_taken_over_the_mirror_scale():
    up, down = halves(1.0, scale=900.0)
    figures = study.sweep_figures(up, down, 900)
    assert figures["gm"] == pytest.approx(1.0)
    assert figures["full_scale"] == pytest.approx(0.5)


@pytest.mark.parametrize("larger", ["up", "down"])
def test_full_scale_is_the_lesser_end_in_either_order(larger):
    up, down = halves(1.0)
    if larger == "up":
        up[-1] *= 1.5
    else:
        down[-1] *= 1.5
    assert study.sweep_figures(up, down, 1.0)["full_scale"] == pytest.approx(0.5)


def test_halves_of_unequal_length_fail():
    up, down = halves(1.0)
    with pytest.raises(StudyError, match="same count"):
        study.sweep_figures(up, down[:-1], 1.0)


def test_halves_from_two_starting_points_fail():
    up, down = halves(1.0)
    down[0] = 0.6e-3
    with pytest.raises(StudyError, match="not at one point"):
        study.sweep_figures(up, down, 1.0)


def test_halves_that_start_within_the_solver_tolerance_join():
    up, down = halves(1.0)
    down[0] = 0.4e-3
    assert study.sweep_figures(up, down, 1.0)["gm"] == pytest.approx(1.0)


def test_join_refuses_nan_starts():
    up, down = halves(1.0)
    up[0] = math.nan
    with pytest.raises(StudyError):
        study.sweep_figures(up, down, 1.0)


def test_a_sweep_with_a_nan_fails():
    up, down = halves(1.0)
    up[7] = math.nan
    with pytest.raises(StudyError, match="not a number"):
        study.sweep_figures(up, down, 1.0)


def test_join_puts_the_halves_in_rising_order():
    inputs, outputs = study.join_halves([0.0, 1.0, 2.0], [0.0, -1.0, -2.0], step=0.1)
    assert np.allclose(inputs, [-0.2, -0.1, 0.0, 0.1, 0.2])
    assert list(outputs) == [-2.0, -1.0, 0.0, 1.0, 2.0]


# ---------------------------------------------------------------- node figure
def test_node_figure_adds_both_currents_by_size():
    assert study.node_figure(-0.1e-12, 0.3e-12, 4e-12) == pytest.approx(0.1)


@pytest.mark.parametrize("gm", [0.0, -4e-12, math.nan])
def test_node_figure_refuses_a_gm_that_is_not_positive(gm):
    with pytest.raises(StudyError, match="not positive"):
        study.node_figure(0.1e-12, 0.1e-12, gm)


# ---------------------------------------------------------------- mirror bound
def corners(ratio_900=900.0, ratio_300=300.0, vsd=5.0, low=None):
    rows = [("typical", ratio_900, ratio_300, vsd), ("ff_hot", 800.0, 290.0, vsd), ("ss_cold", 950.0, 310.0, vsd)]
    if low is not None:
        rows[1] = ("ff_hot", 800.0, 290.0, low)
    return rows


@pytest.mark.parametrize("ratio_900, holds", [(810.0, True), (809.9, False), (990.0, True), (990.1, False)])
def test_ratio_900_at_the_edges_of_its_row(ratio_900, holds):
    assert study.mirror_holds(corners(ratio_900=ratio_900))[0] is holds


@pytest.mark.parametrize("ratio_300, holds", [(270.0, True), (269.9, False), (330.0, True), (330.1, False)])
def test_ratio_300_at_the_edges_of_its_row(ratio_300, holds):
    assert study.mirror_holds(corners(ratio_300=ratio_300))[0] is holds


@pytest.mark.parametrize("low, holds", [(4.0, True), (3.99, False)])
def test_headroom_at_the_edge_of_its_row(low, holds):
    assert study.mirror_holds(corners(low=low))[0] is holds


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_least_corner_in_either_order(order):
    rows = [("typical", 900.0, 300.0, 6.0), ("ff_hot", 800.0, 290.0, 3.5), ("ss_cold", 950.0, 310.0, 9.0)][::order]
    holds, reasons = study.mirror_holds(rows)
    assert not holds
    assert reasons == ["Vsd 3.50 UT below 4 UT at ff_hot"]


def test_ratios_are_judged_at_typical_only():
    rows = [("typical", 900.0, 300.0, 6.0), ("ff_hot", 700.0, 250.0, 6.0)]
    assert study.mirror_holds(rows)[0]


def test_mirror_rows_without_typical_fail():
    with pytest.raises(StudyError, match="0 results at typical"):
        study.mirror_holds([("ff_hot", 900.0, 300.0, 6.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_bound_is_the_least_k_that_meets_every_row(order):
    results = {1.0: corners(), 0.48: corners(), 0.24: corners(low=3.2), 0.12: corners(ratio_900=1100.0)}
    results = dict(list(results.items())[::order])
    assert study.bound_on_k(results) == (0.48, "")


@pytest.mark.parametrize("order", [1, -1])
def test_bound_takes_a_lower_k_that_meets_every_row_in_either_order(order):
    results = dict(list({1.0: corners(low=3.0), 0.24: corners()}.items())[::order])
    assert study.bound_on_k(results)[0] == 0.24


def test_no_k_meeting_the_rows_is_out_of_reach():
    bound, reason = study.bound_on_k({1.0: corners(low=3.9), 0.48: corners(low=3.0)})
    assert bound is None
    assert reason.startswith("out of reach: no k up to 1 meets the mirror rows")
    assert "Vsd 3.90 UT below 4 UT at ff_hot" in reason


def test_bound_without_results_fails():
    with pytest.raises(StudyError, match="one k or more"):
        study.bound_on_k({})


# ---------------------------------------------------------------- ngspice output
def test_a_garbled_node_file_fails():
    with pytest.raises(SimulationError, match="is not a node voltage"):
        study.read_nodes((CASES / "garbled_nodes.ic").read_text(), "garbled_nodes.ic")


def test_an_empty_node_file_fails():
    with pytest.raises(SimulationError, match="holds no node voltage"):
        study.read_nodes("* nothing\n", "empty.ic")


def test_a_missing_node_fails():
    with pytest.raises(SimulationError, match="no voltage of xdut.x1"):
        study.pick({"xdut.nb": 0.29}, {"nb": "xdut.nb", "x": "xdut.x1"}, "op")


def test_a_sweep_cut_short_fails():
    with pytest.raises(SimulationError, match="printed no value for split_up_3"):
        compare.figures((CASES / "cut_sweep.log").read_text(), study.sweep_names("split"), "cut_sweep.log")


def test_a_failed_operating_point_fails_though_a_figure_was_printed():
    with pytest.raises(SimulationError, match="no convergence"):
        compare.figures((CASES / "failed_op.log").read_text(), ["supply_ua"], "failed_op.log")


# ---------------------------------------------------------------- table cells
def test_a_failed_run_is_a_cell_of_its_reason():
    task = study.Task("node", "node", Config("pair", 3), model.TYPICAL)
    results = study.Results({task.name: {"error": "ngspice reported: Error: no convergence"}}, 900)
    text = study.cell(lambda: results.get("node", "node", Config("pair", 3), model.TYPICAL)["gm"])
    assert text == "failed (ngspice reported: Error: no convergence)"


def test_a_figure_the_model_cannot_give_is_not_found_with_its_reason():
    task = study.Task("range", "model range", Config("pair", 3, "1/1"), model.TYPICAL)
    results = study.Results({task.name: {"result": {"not_found": "no table of W = 1 um"}}}, 900)
    text = study.cell(lambda: results.get("range", "model range", Config("pair", 3, "1/1"), model.TYPICAL)["gm"])
    assert text == "not found: no table of W = 1 um"


def test_a_run_left_out_is_a_cell_that_says_so():
    results = study.Results({}, 900)
    assert study.cell(lambda: results.get("node", "node", Config("pair", 3), model.TYPICAL)["gm"]).startswith("not run")


# ---------------------------------------------------------------- configurations
@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "designs" / "lowgm_ota.toml")


def test_there_are_24_configurations():
    assert len(study.CONFIGS) == 24
    assert [c.k for c in study.CONFIGS[:6]] == [1, 0.48, 0.24, 0.12, 0.08, 0.04]


def test_form_pair_puts_the_area_on_the_pair(point):
    ota = study.variant(point, Config("pair", 3, "1/1")).ota
    assert (ota.cascode.form, ota.pair.unit.w, ota.cascode.unit.w) == ("pair", 1e-6, 0.5e-6)
    assert (ota.tail.bias_stacks, ota.tail.tail_stacks) == (25, 3)


def test_form_splitter_puts_the_area_on_the_cascode(point):
    ota = study.variant(point, Config("splitter", 12, "1/1")).ota
    assert (ota.cascode.form, ota.pair.unit.w, ota.cascode.unit.l) == ("splitter", 0.5e-6, 1e-6)


def test_attempt_is_the_gate_driven_triode_at_k_1(point):
    ota = study.variant(point, study.ATTEMPT).ota
    assert ota.degeneration.kind == "triode"
    assert ota.degeneration.unit == ota.pair.unit == study.ATTEMPT_UNIT
    assert ota.tail.ratio == 1


def test_capacitor_sides_give_the_study_capacitors(point):
    for capacitance in study.CAPACITORS:
        gmc = study.variant(point, Config("splitter", 3), capacitance).gmc
        assert gmc.capacitance == pytest.approx(capacitance, rel=1e-3)


def test_front_end_wires_the_cascode_as_the_ota_does(point):
    text = study.frontend_netlist(study.variant(point, Config("splitter", 3)).ota)
    assert "Xpair INP INN S1 S2 X1 X2 X1 X2 VSS split_pair" in text
    assert "Xcascode X1 X2 DA1 DA2 DB1 DB2 IBIAS VSS cascode_splitter" in text
    assert "Xbias IBIAS NB VSS bias_diode" in text
    assert "Xmirror1" not in text


def test_plan_lists_every_run_once_after_its_needs(point):
    found = compare.corners()
    tasks = study.plan(list(study.PARTS), ("ngspice", "model"), found, point)
    names = [t.name for t in tasks]
    assert len(names) == len(set(names))
    for number, task in enumerate(tasks):
        assert all(names.index(need) < number for need in task.needs)
    offsets = [t for t in tasks if t.step == "offset"]
    assert len(offsets) == 24 * study.SEED_PARTS
    assert sorted({s for t in offsets for s in range(t.detail[0], t.detail[1] + 1)}) == list(study.SEEDS)


# ---------------------------------------------------------------- one front-end run
@pytest.mark.ngspice
def test_front_end_operating_point_and_sweep(point, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    study.use_folder(tmp_path)
    task = study.Task("range", "range", Config("splitter", 3), model.TYPICAL)
    result = study.run_range(task, point, [], None, study.SWEEP_SOLVERS[0])
    figures = study.sweep_figures(result["up"], result["down"], point.ota.mirror.scale)
    # the cascode probe of the design point at tt, 27 C
    assert result["nodes"]["nb"] == pytest.approx(0.292, abs=5e-3)
    assert result["nodes"]["x"] == pytest.approx(0.720, abs=5e-3)
    assert 3e-12 < figures["gm"] < 10e-12
    assert 0 < figures["range"] <= 1.0
