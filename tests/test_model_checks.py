# ----------------------------------------------------------------------------
# test_model_checks.py
# Model figures against hand calculations and second simulations
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from arlen_sizer import design, kit, model, tables
from arlen_sizer.model import Circuit, Corner

ROOT    = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typical", "tt", 27, 1.2)

pytestmark = pytest.mark.ngspice

# ---------------------------------------------------------------- second simulations
# tests/cases/probe_ota_operating_point.sp at the design point of this change
PROBE_NODES    = {"s1": 0.429227, "da1": 0.986060, "db1": 0.704561}
PROBE_LIFT     = {"mo2": 0.611447, "lift": 0.158807, "g": 0.404569}
PROBE_BIAS     = 0.291944
PROBE_SPLIT    = 2.776031e-9
PROBE_TAIL     = 121.811e-9
# tests/cases/probe_linear_range.sp, its output measured with model.span
PROBE_RANGE    = 0.76
# tests/cases/probe_gm_spread.sp, 40 seeds at VDD 1.08 V: sigma of ln gm, and the mean of
# ln gm less ln of the compare's typical gm at 1.2 V, 8.2215 pS
PROBE_GM_SIGMA = 0.1881
PROBE_GM_SHIFT = -0.0974
# compare_ota.sp and compare_gmc.sp at typical in the arlen-sizer compare run of this change
BENCH_SUPPLY   = 1.250427e-6
BENCH_GO       = 0.08437e-12
BENCH_OFFSET   = 1.63805e-3


def within(actual, expected, rel):
    return math.isfinite(actual) and abs(actual / expected - 1) <= rel


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "designs" / "lowgm_ota.toml")


@pytest.fixture(scope="module")
def typical_tables(point, tmp_path_factory):
    """The design grid at tt, 27 C only, built here since the compare set comes later in make check."""
    folder = tmp_path_factory.mktemp("design_tables")
    tables.generate(folder / "tables", folder / "runs", processes=("tt",), temperatures=(27,),
                    grid=tables.design_grid(point), jobs=2, progress=lambda line: None)
    return tables.TableSet(folder / "tables")


@pytest.fixture(scope="module")
def circuit(point, typical_tables):
    return Circuit(point, typical_tables, TYPICAL)


@pytest.fixture(scope="module")
def prediction(point, typical_tables):
    return model.predict(point, typical_tables, TYPICAL)


# ---------------------------------------------------------------- operating point
def test_the_operating_point_matches_the_probe(circuit):
    state = circuit.pair(0.6, 0.6)
    for node, voltage in PROBE_NODES.items():
        assert abs(state[node] - voltage) < 10e-3, node
    assert abs(circuit.bias - PROBE_BIAS) < 10e-3
    assert within(state["i1a"], PROBE_SPLIT, 0.05)
    assert within(circuit.tail(1, state["s1"]), PROBE_TAIL, 0.05)


def test_the_output_mirror_nodes_match_the_probe(circuit):
    feed = circuit.mirror(2, PROBE_SPLIT, PROBE_LIFT["mo2"])[0]
    _, nodes = circuit.output_mirror(feed, 0.6)
    for node, voltage in PROBE_LIFT.items():
        assert abs(nodes[node] - voltage) < 15e-3, node


def test_the_supply_current_matches_the_bench(circuit):
    assert within(circuit.supply_current(), BENCH_SUPPLY, 0.03)


# ---------------------------------------------------------------- small-signal figures
def test_tau_lies_below_c_over_gm_by_the_other_conductances(prediction):
    # go and the INN gate current only add to gm, and at typical they are small beside it
    ratio = prediction.tau * prediction.gm / prediction.capacitance
    assert 0.7 < ratio <= 1.0


def test_the_output_conductance_matches_the_bench(prediction):
    ratio = prediction.go / BENCH_GO
    assert 1 / 1.5 <= ratio <= 1.5


def test_the_gmc_offset_matches_the_bench(prediction):
    # the node currents over the node's conductance, each within a few millivolts here
    ratio = prediction.offset / BENCH_OFFSET
    assert 1 / 1.5 <= ratio <= 1.5


def test_the_linear_range_matches_the_probe(circuit):
    assert within(circuit.linear_range()[0], PROBE_RANGE, 0.15)


def test_the_full_scale_current_against_the_plan(circuit, prediction):
    # architecture, section 1.9: the OTA returns at most about 2 k 18.2 pA
    hand = 2 * circuit.ota.tail.ratio * 18.2e-12
    budget = model.node_budget(circuit, prediction.gm)
    assert 1 / 1.5 <= budget["full_scale"] / hand <= 1.5
    assert budget["node_v"] == pytest.approx((abs(budget["inn_v"]) + abs(budget["leakage_v"])), rel=1e-9)


# ---------------------------------------------------------------- mismatch
def test_the_split_unit_offset_against_the_hand_formula(point, typical_tables, circuit):
    """(I_side / gm_pair) delta of one split unit, delta = gm/ID sigma(Vt) (architecture, section 1.9).

    gm_pair is the slope of I1 - I2 over the differential input, and the
    formula's sqrt(2) counts both sides, so one unit's share goes without it.
    """
    sigma_vt = model.Group("M1a", point.ota.pair.unit, point.ota.pair.split).sigmas()[0]
    common = 0.5 * circuit.vdd
    plus, minus = circuit.pair(common + 5e-3, common - 5e-3), circuit.pair(common - 5e-3, common + 5e-3)
    def difference(state):
        return state["i1a"] + state["i1b"] - state["i2a"] - state["i2b"]

    gm_pair = (difference(plus) - difference(minus)) / 10e-3
    unit = circuit.m1a
    state = circuit.pair(common, common)
    step = 1e-4
    gm_id = math.log(unit.current(common + step, state["s1"], state["da1"]) /
                     unit.current(common - step, state["s1"], state["da1"])) / (2 * step)
    hand = circuit.ota.side_current / gm_pair * gm_id * sigma_vt

    moved = Circuit(point, typical_tables, TYPICAL, shifts={"M1a": (sigma_vt, 1.0)}, cache=circuit.curves)
    shift = (model.node_current(moved) - model.node_current(circuit)) / model.node_conductance(circuit, common)
    assert within(abs(shift), hand, 0.2)


def test_the_gm_spread_matches_the_probe(point, typical_tables):
    sigma, shift, _ = model.gm_spread(point, typical_tables, TYPICAL)
    # the sample sigma of 40 has a relative standard error near 11 %
    assert 1 / 1.5 <= sigma / PROBE_GM_SIGMA <= 1.5
    # the probe's mean of ln gm is known to PROBE_GM_SIGMA / sqrt(40), 0.03, so two of those
    assert shift < 0
    assert abs(shift - PROBE_GM_SHIFT) <= 2 * PROBE_GM_SIGMA / math.sqrt(40)
