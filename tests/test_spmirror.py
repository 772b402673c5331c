# ----------------------------------------------------------------------------
# test_spmirror.py
# Series-parallel mirror netlist and floorplan
# ----------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from arlen_sizer.blocks.spmirror import SeriesParallelMirror
from arlen_sizer.devices import DesignError

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- validation
@pytest.mark.parametrize("parallel, series, message", [
    (9, 100, "not a multiple of 12"),
    (10, 90, "not a multiple of 3"),
    (12, 76, "differs from scale = 900"),
    (12, 74, "differs from scale = 900"),
    (2, 450, "below 3"),
])
def test_mirror_refuses_bad_counts(parallel, series, message):
    with pytest.raises(DesignError, match=message):
        SeriesParallelMirror(parallel=parallel, series=series)


def test_stack_rows_must_divide_series():
    with pytest.raises(DesignError, match="stack_rows = 4 does not divide series = 75"):
        SeriesParallelMirror(stack_rows=4)


def test_nmos_unit_is_refused():
    from arlen_sizer.devices import Device
    with pytest.raises(DesignError, match="drawn from sg13_lv_pmos"):
        SeriesParallelMirror(unit=Device("sg13_lv_nmos", 0.15e-6, 1e-6))


# ---------------------------------------------------------------- netlist
def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_has_one_instance_per_unit_and_no_multiplier():
    text = SeriesParallelMirror().spice()
    rows = instances(text)
    assert len(rows) == 12 + 1 + 75
    assert not any(word.lower().startswith("m=") for row in rows for word in row)


def test_switch_gate_is_sel300_on_the_diode_side():
    rows = {row[0]: row for row in instances(SeriesParallelMirror().spice())}
    assert rows["XSW1"][1:5] == ["IN", "SEL300", "SWITCHED", "VDD"]
    switched = [r for r in rows.values() if r[1] == "SWITCHED"]
    assert len(switched) == 8
    assert all(r[2] == "IN" for r in rows.values() if r[0].startswith("XST"))


def test_committed_netlist_matches_the_generator():
    committed = (ROOT / "views" / "spice" / "spmirror.spice").read_text()
    assert committed == SeriesParallelMirror().spice()


# ---------------------------------------------------------------- floorplan
def test_floorplan_places_every_unit_once():
    plan = SeriesParallelMirror().floorplan()
    gates = Counter()
    for row in plan["rows"]:
        for segment in row["segments"]:
            assert len(segment["diffusions"]) == len(segment["gates"]) + 1
            gates.update(segment["gates"])
    assert gates["IN"] == 12 + 75
    assert gates["SEL300"] == 1


def test_dummies_touch_no_signal_diffusion():
    plan = SeriesParallelMirror().floorplan()
    for row in plan["rows"]:
        for segment in row["segments"]:
            nets = segment["diffusions"]
            for k, gate in enumerate(segment["gates"]):
                if gate == "VDD":
                    assert nets[k] == nets[k + 1] == "VDD", row["name"]


def test_diode_pairs_share_a_centroid():
    drains = SeriesParallelMirror().pair_drains()
    positions = [k for k, net in enumerate(drains) if net == "IN"]
    assert sum(positions) / len(positions) == (len(drains) - 1) / 2
