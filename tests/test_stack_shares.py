# ----------------------------------------------------------------------------
# test_stack_shares.py
# Drain shares of a long stack's leakage ladder
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from arlen_sizer import design
from arlen_sizer.compare import corners
from arlen_sizer.model import Circuit, ModelError
from arlen_sizer.model.settings import STACK_SAMPLES
from arlen_sizer.model.stacks import ladder_shares

ROOT = Path(__file__).resolve().parents[1]

# tests/cases/probe_stack_shares.sp: the drain's current falls by these shares of 0.1 pA drawn from nodes
# 10, 37, 70 and 74 of the 75-unit PMOS stack at ff 85 C, its gate 59.4 mV below VDD and OUT at 0.6 V
PROBE_NODES  = (10, 37, 70, 74)
PROBE_SHARES = (0.0708, 0.2891, 0.8029, 0.9449)
PROBE_GATE   = 0.0594


# ---------------------------------------------------------------- the ladder
def test_no_shunt_gives_the_straight_line():
    assert ladder_shares(np.zeros(4)).tolist() == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8, 1.0], rel=0, abs=1e-12)


def test_one_node_by_hand():
    # (2 + q) s = 0 + 1 for one inner node, so s = 1 / (2 + q)
    assert ladder_shares(np.array([0.5])).tolist() == pytest.approx([0.0, 0.4, 1.0], rel=0, abs=1e-12)


def test_a_shunt_spends_the_current_on_its_way():
    shares = ladder_shares(np.full(9, 0.05))
    straight = np.arange(11) / 10
    assert shares[0] == 0.0 and shares[-1] == 1.0
    assert np.all(np.diff(shares) > 0)
    assert np.all(shares[1:-1] < straight[1:-1])


@pytest.mark.parametrize("first, second", [(0.0, 0.3), (0.3, 0.0)])
def test_the_shunted_node_takes_the_lower_share_in_either_order(first, second):
    low, high = ladder_shares(np.array([first, second]))[1:3], ladder_shares(np.zeros(2))[1:3]
    assert low[0] < high[0] and low[1] < high[1]


def test_a_ladder_without_a_solution_fails():
    with pytest.raises(ModelError, match="no solution at node 2 of 4"):
        ladder_shares(np.array([0.0, -1.5, 0.0]))


# ---------------------------------------------------------------- against the probe
@pytest.mark.ngspice
def test_the_shares_match_the_probe(hot_tables):
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    corner = {c.name: c for c in corners()}["ff_hot"]
    stack = Circuit(point, hot_tables, corner).m14_1
    nodes = stack.nodes(PROBE_GATE, 0.0, 0.6)
    samples = np.linspace(nodes[0], nodes[-2], STACK_SAMPLES)
    sampled = np.array([stack.unit.gate_and_bulk(PROBE_GATE - v, v) for v in samples.tolist()])
    shares = stack.drain_shares(PROBE_GATE, nodes, samples, sampled)
    for node, probe in zip(PROBE_NODES, PROBE_SHARES):
        assert shares[node] == pytest.approx(probe, rel=0, abs=0.05), node
    # the straight line k/n is off by more than the tolerance at the middle node
    assert abs(37 / 75 - PROBE_SHARES[1]) > 0.15
