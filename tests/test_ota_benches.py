# ----------------------------------------------------------------------------
# test_ota_benches.py
# The OTA benches' own arithmetic on stand-in cells
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

from arlen_sizer import benches, ngspice
from arlen_sizer.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "benches" / "stand_in_ota.spice"
NOMINAL = 5e-12

pytestmark = pytest.mark.ngspice

sys.path.insert(0, str(ROOT / "benches"))
EDGE_SPEC = importlib.util.spec_from_file_location("edge", ROOT / "benches" / "edge.py")
edge = importlib.util.module_from_spec(EDGE_SPEC)
EDGE_SPEC.loader.exec_module(edge)


# ---------------------------------------------------------------- runs
def run(tmp_path, bench, transfer, figures, vdd=1.2, nominal=NOMINAL):
    cell = tmp_path / "stand_in.spice"
    cell.write_text(STAND_IN.read_text().replace("TRANSFER", f".func transfer(vd, sel) = {{{transfer}}}"))
    overrides = {"benches/nominal.inc": f".csparam gm_nominal = {nominal * 1e12:.12g}",
                 "benches/nodeset.inc": ""}
    text = benches.compose(ROOT / "benches" / f"{bench}.sp", [cell], ROOT, vdd=vdd, overrides=overrides)
    return ngspice.parse_figures(ngspice.batch(text, tmp_path / "run", bench), figures)


# ---------------------------------------------------------------- gm bench
def test_gm_offset_and_go_of_a_straight_line(tmp_path):
    # I = 4 pS * vd + 0.3 pA crosses zero at -75 mV; go is the stand-in's 0.05 pS
    found = run(tmp_path, "gm", "4e-12 * vd + 0.3e-12", ["gm_ps", "go_ps", "vos_mv", "gm_in_window"])
    assert found["gm_ps"] == pytest.approx(4.0, rel=1e-4)
    assert found["vos_mv"] == pytest.approx(-75.0, abs=0.01)
    assert found["go_ps"] == pytest.approx(0.05, rel=1e-3)
    assert found["gm_in_window"] == 1


@pytest.mark.parametrize("factor, inside", [(0.4999, 0), (0.5001, 1), (1.9999, 1), (2.0001, 0)])
def test_the_gm_window_ends_at_half_and_twice_nominal(tmp_path, factor, inside):
    found = run(tmp_path, "gm", f"{factor * NOMINAL!r} * vd", ["gm_ps", "gm_in_window"])
    assert found["gm_ps"] == pytest.approx(factor * 5, rel=1e-5)
    assert found["gm_in_window"] == inside


# The chord between the samples at 100 and 125 mV, where (x - 0.11)(x + 0.31) is -0.0041
# and 0.006525, crosses at 100 + 25 * 0.0041 / 0.010625 = 109.647 mV, not at the root.
@pytest.mark.parametrize("first, second, nearest", [(0.11, -0.31, 109.647), (-0.11, 0.31, -109.647)])
def test_the_offset_is_the_crossing_nearest_zero_in_either_order(tmp_path, first, second, nearest):
    transfer = f"1e-11 * (vd - ({first})) * (vd - ({second}))"
    found = run(tmp_path, "gm", transfer, ["vos_mv"])
    assert found["vos_mv"] == pytest.approx(nearest, abs=0.002)


def test_an_output_without_a_crossing_prints_no_offset(tmp_path):
    with pytest.raises(SimulationError, match="vos_mv"):
        run(tmp_path, "gm", "5e-12 * vd + 10e-12", ["gm_ps", "vos_mv"])


def test_a_gm_bench_without_its_nominal_fails(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "gm.sp").write_text((ROOT / "benches" / "gm.sp").read_text())
    (root / "benches" / "nodeset.inc").write_text("")
    with pytest.raises(SimulationError, match="nominal.inc"):
        benches.compose(root / "benches" / "gm.sp", [STAND_IN], root)


# ---------------------------------------------------------------- linearity bench
# Slope g up to |vd| = 0.2 V and r g beyond. The central difference at 0.2 V is
# g (1 + r) / 2, so for r just past 0.8 or 1.2 the span ends at the last sample
# within 0.2 V, 0.4 V in all, and just inside those it covers the whole 1 V sweep.
@pytest.mark.parametrize("ratio, span", [(0.79, 0.4), (0.81, 1.0), (1.19, 1.0), (1.21, 0.4)])
def test_the_range_ends_where_the_slope_leaves_twenty_percent(tmp_path, ratio, span):
    transfer = f"5e-12 * (abs(vd) <= 0.2 ? vd : sgn(vd) * (0.2 + {ratio} * (abs(vd) - 0.2)))"
    found = run(tmp_path, "linearity", transfer, ["range_v", "slope_ps"])
    assert found["slope_ps"] == pytest.approx(5.0, rel=1e-4)
    assert found["range_v"] == pytest.approx(span, abs=1e-9)


def test_the_linearity_walk_gives_the_edge_margin_of_the_stand_in(tmp_path):
    # X - S of the stand-in is VDD / 3 on both sides, 0.4 V at 1.2 V over UT at 27 C
    run(tmp_path, "linearity", "5e-12 * vd", ["range_v"])
    walk = edge.read(tmp_path / "run" / edge.FILE, edge.COLUMNS, edge.POINTS)
    found = edge.figures(walk, edge.thermal_voltage("27"))
    assert found["edge_ut"] == pytest.approx(0.4 / (8.617333e-5 * 300.15), rel=1e-6)


@pytest.mark.parametrize("kink, span", [(-0.2, 0.69), (0.2, 0.69)])
def test_the_range_takes_each_side_on_its_own(tmp_path, kink, span):
    # the slope halves past the kink on one side only: 0.5 V on the other side, 0.19 V on this one, where the central difference at the kink is 0.75 g
    beyond = f"(vd - ({kink})) * 0.5 + ({kink})"
    inside = f"({kink} > 0 ? vd <= {kink} : vd >= {kink})"
    found = run(tmp_path, "linearity", f"5e-12 * ({inside} ? vd : {beyond})", ["range_v"])
    assert found["range_v"] == pytest.approx(span, abs=1e-9)


# ---------------------------------------------------------------- supply and scale benches
def test_supply_is_the_load_and_the_bias(tmp_path):
    # 1.2 V across 1 Mohm and the 1 uA bias source, which hangs on VDD
    found = run(tmp_path, "supply", "4e-12 * vd", ["idd_ua"])
    assert found["idd_ua"] == pytest.approx(2.2, rel=1e-6)


def test_the_scale_ratio_is_high_over_low(tmp_path):
    found = run(tmp_path, "gm_scale", "4e-12 * (1 + 2 * sel) * vd", ["gm_900_ps", "gm_300_ps", "gm_ratio"])
    assert found["gm_900_ps"] == pytest.approx(4.0, rel=1e-5)
    assert found["gm_300_ps"] == pytest.approx(12.0, rel=1e-5)
    assert found["gm_ratio"] == pytest.approx(3.0, rel=1e-5)


# ---------------------------------------------------------------- the OTA itself
# The gm bench's whole sweep takes over six minutes at abstol 1e-16, so this runs the
# 1/900 half of the gm_scale bench, the same +-10 mV slope from the same node set.
def test_the_ota_gm_moves_less_than_one_percent_between_abstol_1e15_and_1e16(tmp_path):
    netlist = ROOT / "views" / "spice" / "lowgm_ota.spice"
    text = benches.compose(ROOT / "benches" / "gm_scale.sp", [netlist], ROOT)
    cut = text.index("* ---------------------------------------------------------------- scale 1/300")
    text = text[:cut] + ".endc\n.end\n"
    gm = []
    for abstol in ("1e-15", "1e-16"):
        assert "abstol=1e-15" in text
        deck = text.replace("abstol=1e-15", f"abstol={abstol}")
        gm.append(ngspice.parse_figures(ngspice.batch(deck, tmp_path / abstol, "gm"), ["gm_900_ps"])["gm_900_ps"])
    assert 3 < gm[0] < 10
    assert abs(gm[1] / gm[0] - 1) < 0.01
