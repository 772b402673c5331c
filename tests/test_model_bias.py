# ----------------------------------------------------------------------------
# test_model_bias.py
# Model of the supply bias against the benches
# ----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from arlen_sizer import design
from arlen_sizer.model import Circuit, Corner, ModelError

ROOT    = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typical", "tt", 27, 1.2)

pytestmark = pytest.mark.ngspice

# ---------------------------------------------------------------- second simulations
# the headroom bench's first walk at typical and zero input, VDD 1.2 V, and the split bench's VCAS,
# in the sign-off run of this change
WALK_NODES = {"xa1": 0.788005, "s1": 0.432238, "db1": 0.908780, "da1": 0.991802}
SPLIT_VCAS = 1.0076


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "designs" / "lowgm_ota.toml")


@pytest.fixture(scope="module")
def circuit(point, typical_tables):
    return Circuit(point, typical_tables, TYPICAL)


def test_the_pair_nodes_match_the_headroom_walk(circuit):
    state = circuit.pair(0.6, 0.6)
    for node, voltage in WALK_NODES.items():
        assert abs(state[node] - voltage) < 3e-3, node


def test_vcas_matches_the_split_bench(circuit):
    assert abs(circuit.cascode_gate - SPLIT_VCAS) < 3e-3


def test_the_replica_node_carries_the_sink_less_the_pull_up(circuit):
    solved = circuit.supply_bias()
    vdd, dbr = circuit.vdd, solved["dbr"]
    replica = circuit.mrd.current(vdd - dbr, 0.0, vdd - dbr)
    assert replica == pytest.approx(solved["sink"] - solved["pull"], rel=1e-6, abs=0)
    # three sink stacks of the tail's unit against the M5 diode's 25 carry about 3/25 of Ibias
    assert solved["sink"] == pytest.approx(3 / 25 * 1e-6, rel=0.1, abs=0)
    assert solved["dbr"] < solved["vcas"] < vdd


def test_the_supply_current_holds_the_sink(point, typical_tables, circuit):
    (diode,) = [bias for bias in point.biases if bias.form == "diode"]
    fixed = Circuit(replace(point, ota=replace(point.ota, bias=diode)), typical_tables, TYPICAL)
    # the supply form draws its sink from VDD on top of the same OTA
    extra = circuit.supply_current() - fixed.supply_current()
    assert extra == pytest.approx(circuit.supply_bias()["sink"], rel=0.1, abs=0)


def test_the_source_candidate_is_not_modelled(point, typical_tables):
    (source,) = [bias for bias in point.biases if bias.form == "source"]
    with pytest.raises(ModelError, match="no source form of the cascode bias"):
        Circuit(replace(point, ota=replace(point.ota, bias=source)), typical_tables, TYPICAL)
