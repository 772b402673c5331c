# ----------------------------------------------------------------------------
# test_characterise.py
# Mirror sweep against the sign-off bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arlen_sizer import characterise, ngspice
from arlen_sizer.devices import DesignError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "views" / "spice" / "spmirror.spice"


def test_corners_come_from_the_specification():
    table = characterise.corners()
    assert table["ff_hot"]["process"] == "ff" and table["ff_hot"]["temp"] == 85
    assert len(table) == 11


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(DesignError, match="corner nocorner is not in the specification"):
        characterise.sweep(CELL, tmp_path, names=("typical", "nocorner"))


def test_limits_without_corners_fail(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(DesignError, match="lists no"):
        characterise.corners(empty)


def test_garbled_limits_fail(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(DesignError, match="is not valid TOML"):
        characterise.corners(garbled)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(DesignError, match="is missing"):
        characterise.corners(tmp_path / "absent.toml")


@pytest.mark.ngspice
def test_sweep_at_the_nominal_current_agrees_with_the_bench(tmp_path):
    typical = characterise.corners()["typical"]
    rows = characterise.sweep_one(typical, str(CELL), tmp_path / "sweep")
    nominal = [r for r in rows if abs(r[1] - 16.4e-9) < 1e-12]
    assert len(nominal) == 1

    bench = ngspice.deck(ROOT / "benches" / "mirror.sp", [CELL], extra=[characterise.NOMINAL_INPUT])
    figures = ngspice.run(bench, tmp_path / "bench", ["ratio_900", "ratio_300"])
    assert nominal[0][2] == pytest.approx(figures["ratio_900"], rel=1e-3)
    assert nominal[0][3] == pytest.approx(figures["ratio_300"], rel=1e-3)


# ---------------------------------------------------------------- unit study
def test_study_netlist_is_the_drawn_cell_with_pre_layout_0():
    study = [line for line in characterise.study_netlist(12, 75, 1e-6).splitlines() if line.startswith("X")]
    drawn = [line for line in CELL.read_text().splitlines() if line.startswith("X")]
    assert study == [line + " pre_layout=0" for line in drawn]
    assert not any(" m=" in line for line in study)


@pytest.mark.parametrize("parallel, series, message", [
    (31, 29, "not a multiple of 3"),
    (30, 31, "differs from 900"),
    (30, 29, "differs from 900"),
])
def test_study_refuses_bad_counts(parallel, series, message):
    with pytest.raises(DesignError, match=message):
        characterise.study_netlist(parallel, series, 1e-6)


def test_study_refuses_a_length_past_the_model_range():
    with pytest.raises(DesignError, match="l = 10.005"):
        characterise.study_netlist(30, 30, 10.005e-6)


def result(corner, ratio_900, vsd_ut):
    return (30, 30, 4e-6, corner, ratio_900, 300.0, vsd_ut)


@pytest.mark.parametrize("order", [1, -1])
def test_study_summary_picks_least_and_greatest_in_either_order(order):
    rows = [result("typical", 905.0, 9.0), result("ff_hot", 833.0, 4.5), result("ff_cold", 918.0, 8.0)][::order]
    (summary,) = characterise.study_summary(rows)
    assert summary[4:] == (905.0, 833.0, 918.0, 4.5)
    assert summary[3] == pytest.approx(61 * 0.15e-6 * 4e-6, rel=1e-9, abs=0)


def test_study_summary_without_typical_fails():
    with pytest.raises(DesignError, match="has 0 typical results"):
        characterise.study_summary([result("ff_hot", 833.0, 4.5)])


@pytest.mark.ngspice
def test_study_reproduces_the_extracted_ratio(tmp_path):
    # 927.37 and 778.38: the extracted netlist in the sign-off run of 2026-12-23
    table = characterise.corners()
    for corner, extracted in (("typical", 927.37), ("ff_hot", 778.38)):
        row = characterise.study_one((12, 75, 1e-6), table[corner], tmp_path / corner)
        assert row[4] == pytest.approx(extracted, rel=1e-3)
