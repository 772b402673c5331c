# ----------------------------------------------------------------------------
# test_model_checks.py
# Model figures against hand calculations and second simulations
# ----------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from arlen_sizer import design, model, units
from arlen_sizer.devices import DesignError
from arlen_sizer.model import Circuit, Corner

ROOT    = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typical", "tt", 27, 1.2)

pytestmark = pytest.mark.ngspice

# ---------------------------------------------------------------- second simulations
# tests/cases/probe_cascode_operating_point.sp at the design point of this change
PROBE_NODES    = {"s1": 0.429674, "xa1": 0.720266, "da1": 0.992317, "db1": 0.908785, "vcas": 0.928521}
PROBE_LIFT     = {"mo2": 0.601963, "lift": 0.158637, "g": 0.396257}
PROBE_BIAS     = 0.291944
PROBE_SPLIT    = 2.284511e-9
PROBE_TAIL     = 121.8164e-9
PROBE_GM       = 5.103666e-12
# tests/cases/probe_cascode_linear_range.sp, its output measured with model.span
PROBE_RANGE    = 1.00
# tests/cases/probe_gm_spread.sp, 40 seeds at VDD 1.08 V: sigma of ln gm, and the mean of
# ln gm less ln of the compare's typical gm at 1.2 V, 5.1340 pS; two runs of 20 seeds each
PROBE_GM_SIGMA = 0.1787
PROBE_GM_SHIFT = -0.1248
# compare_ota.sp and compare_gmc.sp at typical in the compare run of this change
BENCH_SUPPLY   = 1.250401e-6
BENCH_GO       = 0.08329e-12
BENCH_OFFSET   = 2.53612e-3


def within(actual, expected, rel):
    return math.isfinite(actual) and abs(actual / expected - 1) <= rel


@pytest.fixture(scope="module")
def point():
    """The circuit of the probes: MCB on the IBIAS line, and drain ends of the stacks' own unit."""
    current = design.load(ROOT / "designs" / "lowgm_ota.toml")
    (diode,) = [bias for bias in current.biases if bias.form == "diode"]
    ota = current.ota
    ota = replace(ota, bias=diode, output=replace(ota.output, drain_end=ota.output.unit),
                  mirror=replace(ota.mirror, drain_end=ota.mirror.unit))
    return replace(current, ota=ota, gmc=replace(current.gmc, ota=ota))


@pytest.fixture(scope="module")
def circuit(point, typical_tables):
    return Circuit(point, typical_tables, TYPICAL)


@pytest.fixture(scope="module")
def pair_form(point):
    """The design point with the split made in the pair and a cascode on each of its drains."""
    (chosen,) = [c for c in point.cascodes if c.form == "pair"]
    return replace(point, ota=replace(point.ota, cascode=chosen))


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


def test_the_cascode_gate_sits_one_mcb_vgs_above_nb(circuit):
    vcas = circuit.cascode_gate
    assert circuit.mcb.current(vcas, circuit.bias, vcas) == pytest.approx(circuit.ota.ibias, rel=1e-6, abs=0)
    assert vcas - circuit.bias > 0.3


@pytest.mark.parametrize("form", ["splitter", "pair"])
def test_each_pair_drain_carries_what_its_cascode_passes(form, circuit, pair_form, typical_tables):
    circuit = circuit if form == "splitter" else Circuit(pair_form, typical_tables, TYPICAL)
    state = circuit.pair(0.61, 0.59)
    gate, source = 0.61, state["s1"]
    below_a = circuit.m1a.current(gate, source, state["xa1"])
    below_b = circuit.m1b.current(gate, source, state["xb1"])
    if form == "splitter":
        assert state["xa1"] == state["xb1"]
        assert below_a + below_b == pytest.approx(state["i1a"] + state["i1b"], rel=1e-6, abs=0)
    else:
        assert below_a == pytest.approx(state["i1a"], rel=1e-6, abs=0)
        assert below_b == pytest.approx(state["i1b"], rel=1e-6, abs=0)
    # every cascode sits above its pair drain and below its load
    assert source < state["xa1"] < state["da1"] < circuit.vdd
    assert source < state["xb1"] < state["db1"] < circuit.vdd


@pytest.mark.parametrize("form, moves, stays", [("splitter", "MC1A", "M1a"), ("pair", "M1a", "MC1A")])
def test_the_split_follows_the_group_that_makes_it(form, moves, stays, point, pair_form, typical_tables):
    """A threshold step on the group that makes the split moves the split current; one on the other barely does."""
    chosen = point if form == "splitter" else pair_form
    base = Circuit(chosen, typical_tables, TYPICAL).pair(0.6, 0.6)["i1a"]

    def moved(group):
        return Circuit(chosen, typical_tables, TYPICAL, shifts={group: (10e-3, 1.0)}).pair(0.6, 0.6)["i1a"]

    assert moved(moves) / base < 0.85
    assert abs(moved(stays) / base - 1) < 0.02


def test_the_inn_gate_current_is_taken_at_the_pair_drain(circuit):
    state = circuit.pair(0.6, 0.6)
    at_drain = circuit.m2a.gate_current(0.6, state["s2"], state["xa2"]) + \
        circuit.m2b.gate_current(0.6, state["s2"], state["xb2"])
    assert circuit.inn_current() == pytest.approx(at_drain, rel=1e-9, abs=0)
    at_load = circuit.m2a.gate_current(0.6, state["s2"], state["da2"]) + \
        circuit.m2b.gate_current(0.6, state["s2"], state["db2"])
    # at the load nodes the overlap current would turn, from 0.02 pA to -0.36 pA here
    assert abs(at_load / at_drain - 1) > 1


def test_gm_matches_the_probe(prediction):
    assert within(prediction.gm, PROBE_GM, 0.05)


def test_the_output_mirror_nodes_match_the_probe(circuit):
    feed = circuit.mirror(2, PROBE_SPLIT, PROBE_LIFT["mo2"])[0]
    _, nodes = circuit.output_mirror(feed, 0.6)
    for node, voltage in PROBE_LIFT.items():
        assert abs(nodes[node] - voltage) < 15e-3, node


@pytest.mark.xfail(strict=True, reason="with the shunted leakage ladder of the stacks G sits 20.4 mV above LIFT at a "
                   "0.1 fA feed; the 5 mV bound was set on the straight shares and has no second simulation behind it")
def test_the_output_mirror_settles_with_its_feed_near_zero(point, typical_tables):
    """A full-scale input leaves the second mirror almost nothing; MF turns off and G falls onto LIFT."""
    fresh = Circuit(point, typical_tables, TYPICAL)
    fresh.operating_point()
    output, nodes = fresh.output_mirror(1e-16, 0.6)
    assert 0 < output < 0.2e-12
    assert 0 < nodes["g"] - nodes["lift"] < 5e-3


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


@pytest.mark.xfail(strict=True, reason="with the cascode the model gives 4.33 mV against the bench's 2.54 mV, "
                   "a factor 1.70; both are node currents near 0.05 pA over the node's conductance")
def test_the_gmc_offset_matches_the_bench(prediction):
    # the node currents over the node's conductance, each within a few millivolts here
    ratio = prediction.offset / BENCH_OFFSET
    assert 1 / 1.5 <= ratio <= 1.5


def test_the_linear_range_matches_the_probe(circuit):
    assert within(circuit.linear_range()[0], PROBE_RANGE, 0.15)


@pytest.mark.xfail(strict=True, reason="the plan's 2 k 18.2 pA assumes the pair switched fully by +-0.5 V; "
                   "with the cascode the slope holds over the whole sweep and the model gives 2.47 pA "
                   "against 4.37 pA, a factor 0.56")
def test_the_full_scale_current_against_the_plan(circuit, prediction):
    # architecture, section 1.9: the OTA returns at most about 2 k 18.2 pA
    hand = 2 * circuit.ota.tail.ratio * 18.2e-12
    budget = model.node_budget(circuit, prediction.gm)
    assert 1 / 1.5 <= budget["full_scale"] / hand <= 1.5
    assert budget["node_v"] == pytest.approx((abs(budget["inn_v"]) + abs(budget["leakage_v"])), rel=1e-9)


def test_the_full_scale_current_of_a_pair_linear_over_the_sweep(circuit, prediction):
    # the slope stays within 20 % of gm over the whole sweep, so +-0.5 V returns gm 0.5 V within 20 %
    assert within(circuit.linear_range()[0], 2 * model.RANGE_SPAN, 1e-9)
    budget = model.node_budget(circuit, prediction.gm)
    assert within(budget["full_scale"], prediction.gm * model.RANGE_SPAN, 0.2)


# ---------------------------------------------------------------- node budget by hand
PRINTED_UNITS = {"gm": "S", "INN current": "A", "OUT leakage": "A", "INN current over gm": "V",
                 "OUT leakage over gm": "V", "full scale": "A"}


@pytest.fixture(scope="module")
def printed(point, typical_tables):
    """The figures of the typical report as printed, read back from their text."""
    figures = {figure.name: figure.text for figure in model.report(point, typical_tables, TYPICAL)[1]}
    values = {name: units.parse(name, figures[name], unit) for name, unit in PRINTED_UNITS.items()}
    values["full scale over node"] = float(figures["full scale over node"])
    return values


def test_the_printed_currents_over_gm_are_the_currents_divided_by_gm(printed):
    # 19.03 fA / 5.057 pS = 3.763 mV and 48.55 fA / 5.057 pS = 9.601 mV at this design point
    assert within(printed["INN current over gm"], printed["INN current"] / printed["gm"], 0.002)
    assert within(printed["OUT leakage over gm"], printed["OUT leakage"] / printed["gm"], 0.002)


def test_the_printed_full_scale_over_node_adds_both_node_currents(printed):
    # 2.467 pA / (19.03 fA + 48.55 fA) = 36.5, both currents taken by size
    node = abs(printed["INN current"]) + abs(printed["OUT leakage"])
    assert within(printed["full scale over node"], printed["full scale"] / node, 0.003)


def test_the_printed_full_scale_is_gm_times_half_a_volt(printed):
    # the pair stays linear over the +-0.5 V sweep at typical: 5.057 pS x 0.5 V = 2.53 pA against 2.467 pA
    assert within(printed["full scale"], printed["gm"] * model.RANGE_SPAN, 0.05)


def test_the_study_budget_holds_the_printed_figures(circuit, printed):
    budget = model.node_budget(circuit, printed["gm"])
    assert within(budget["inn_v"], printed["INN current over gm"], 0.002)
    assert within(budget["leakage_v"], printed["OUT leakage over gm"], 0.002)
    assert within(budget["node_v"], printed["INN current over gm"] + printed["OUT leakage over gm"], 0.003)
    assert within(budget["full_scale"], printed["full scale"], 0.002)
    assert within(budget["full_scale_over_node"], printed["full scale over node"], 0.003)


@pytest.mark.parametrize("text", ["", "5.057 pA", "5.057"])
def test_a_printed_gm_that_is_missing_or_garbled_does_not_read_back(text):
    with pytest.raises(DesignError):
        units.parse("gm", text, "S")


# ---------------------------------------------------------------- mismatch
@pytest.mark.xfail(strict=True, reason="the model gives 72.7 mV against the formula's 60.0 mV, a factor 1.21. "
                   "The formula's gm_pair divides the change over a 20 mV differential step by 10 mV, and the "
                   "node conductance at typical is 1.36 gm, which the formula leaves out")
def test_the_split_unit_offset_against_the_hand_formula(point, typical_tables, circuit):
    """(I_side / gm_pair) delta of one split unit, delta = gm/ID sigma(Vt) (architecture, section 1.9).

    gm_pair is the slope of I1 - I2 over the differential input, and the
    formula's sqrt(2) counts both sides, so one unit's share goes without it.
    The design's splitter makes the split in the cascode, so its unit is MC1A.
    """
    cascode = point.ota.cascode
    assert cascode.form == "splitter"
    sigma_vt = model.Group("MC1A", cascode.unit, cascode.split).sigmas()[0]
    common = 0.5 * circuit.vdd
    plus, minus = circuit.pair(common + 5e-3, common - 5e-3), circuit.pair(common - 5e-3, common + 5e-3)
    def difference(state):
        return state["i1a"] + state["i1b"] - state["i2a"] - state["i2b"]

    gm_pair = (difference(plus) - difference(minus)) / 10e-3
    unit = circuit.mc1a
    state = circuit.pair(common, common)
    vcas, step = state["vcas"], 1e-4
    gm_id = math.log(unit.current(vcas + step, state["xa1"], state["da1"]) /
                     unit.current(vcas - step, state["xa1"], state["da1"])) / (2 * step)
    hand = circuit.ota.side_current / gm_pair * gm_id * sigma_vt

    moved = Circuit(point, typical_tables, TYPICAL, shifts={"MC1A": (sigma_vt, 1.0)}, cache=circuit.curves)
    shift = (model.node_current(moved) - model.node_current(circuit)) / model.node_conductance(circuit, common)
    assert within(abs(shift), hand, 0.2)


@pytest.fixture(scope="module")
def spread(point, typical_tables):
    return model.gm_spread(point, typical_tables, TYPICAL)


def test_the_gm_spread_matches_the_probe(spread):
    sigma, _, _ = spread
    # the sample sigma of 40 has a relative standard error near 11 %
    assert 1 / 1.5 <= sigma / PROBE_GM_SIGMA <= 1.5


@pytest.mark.xfail(strict=True, reason="the model's shift of ln gm from 1.2 V to 1.08 V is -0.027 against the "
                   "probe's -0.125. Without mismatch the same deck at 1.08 V gives 4.889 pS, a shift of -0.049, "
                   "so most of the probe's shift is the mean that mismatch draws, which a first-order model omits")
def test_the_gm_shift_at_the_yield_supply_matches_the_probe(spread):
    _, shift, _ = spread
    # the probe's mean of ln gm is known to PROBE_GM_SIGMA / sqrt(40), 0.03, so two of those
    assert shift < 0
    assert abs(shift - PROBE_GM_SHIFT) <= 2 * PROBE_GM_SIGMA / math.sqrt(40)
