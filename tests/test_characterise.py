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

    bench = ngspice.deck(ROOT / "benches" / "mirror.sp", [CELL])
    figures = ngspice.run(bench, tmp_path / "bench", ["ratio_900", "ratio_300"])
    assert nominal[0][2] == pytest.approx(figures["ratio_900"], rel=1e-3)
    assert nominal[0][3] == pytest.approx(figures["ratio_300"], rel=1e-3)
