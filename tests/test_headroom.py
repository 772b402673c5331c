# ----------------------------------------------------------------------------
# test_headroom.py
# Figures of the headroom bench from written walks
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the bench scripts import their walk reader as a sibling, as they do when run from the deck
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("headroom", ROOT / "benches" / "headroom.py")
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)
import walk as walk_reader  # noqa: E402

UT = 0.025
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lowgm_ota.toml").read_text())["spec"]}


# ---------------------------------------------------------------- walks
def node_set(vdd, x=(0.75, 0.75), s=(0.45, 0.45), db=(0.9, 0.9), da=(0.95, 0.95)):
    return {"v(vdd)": vdd, "v(ut)": UT, "i(vout)": 0.0,
            "v(xdut.x1)": x[0], "v(xdut.x2)": x[1], "v(xdut.s1)": s[0], "v(xdut.s2)": s[1],
            "v(xdut.db1)": db[0], "v(xdut.db2)": db[1], "v(xdut.da1)": da[0], "v(xdut.da2)": da[1]}


def part(points, vdd, gm=5e-12, at=None):
    """Rows of one part of the walk, whose +-10 mV steps give gm."""
    rows = [node_set(vdd, **(at or {}).get(index, {})) for index in range(points)]
    rows[1]["i(vout)"], rows[3]["i(vout)"] = 0.01 * gm, -0.01 * gm
    return rows


def ramp(start, end, points):
    """Rows between two parts, where the deck lowers VDD and nothing is read."""
    return [node_set(start + (end - start) * (index + 1) / (points + 1)) for index in range(points)]


def walk(top=None, mid=None, low=None, columns=headroom.COLUMNS):
    """Text of the whole walk; each argument overrides one part's rows."""
    rows = (top or part(5, 1.2)) + ramp(1.2, 1.08, 5) + (mid or part(5, 1.08)) + ramp(1.08, 1.0, 3) + (low or part(5, 1.0))
    lines = [" ".join(columns)]
    for index, row in enumerate(rows):
        row = dict(row, **{"v-sweep": index * walk_reader.STEP})
        lines.append(" ".join(f"{row[name]:.9e}" for name in columns))
    return "\n".join(lines) + "\n"


def folder(tmp_path, text=None, **parts):
    (tmp_path / headroom.FILE).write_text(text or walk(**parts))
    return tmp_path


def figures(tmp_path, text=None, **parts):
    return headroom.figures(headroom.read_walks(folder(tmp_path, text, **parts)))


def test_parts_sit_where_the_deck_puts_them():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    assert "dc vs 0 0.22 0.01" in deck and headroom.POINTS == 23
    assert "0.10,{1.08 - vdd}, 0.14,{1.08 - vdd}, 0.18,{1.0 - vdd}" in deck
    assert [first * walk_reader.STEP for first, _, _ in headroom.PARTS.values()] == pytest.approx([0, 0.10, 0.18])


# ---------------------------------------------------------------- margins against the rows
@pytest.mark.parametrize("label", ["1v08", "1v0"])
@pytest.mark.parametrize("margin, meets", [(3.99, False), (4.01, True)])
def test_dump_margin_just_either_side_of_the_row(tmp_path, label, margin, meets):
    low = {0: {"db": (0.75 + margin * UT, 0.9)}}
    rows = part(5, headroom.PARTS[label][2], at=low)
    found = figures(tmp_path, **{"mid" if label == "1v08" else "low": rows})[f"db_{label}_ut"]
    assert found == pytest.approx(margin, rel=1e-6, abs=0)
    assert (found >= ROWS[f"headroom_db_{label}"]["min"]) is meets


def test_mirror_and_balance_margins_are_read_at_zero_input(tmp_path):
    low = {0: {"da": (0.75 + 4.5 * UT, 0.95), "s": (0.45, 0.75 - 6 * UT)}}
    found = figures(tmp_path, low=part(5, 1.0, at=low))
    assert found["da_1v0_ut"] == pytest.approx(4.5, rel=1e-6, abs=0)
    assert found["balance_1v0_ut"] == pytest.approx(6.0, rel=1e-6, abs=0)
    assert found["da_1v08_ut"] == pytest.approx(0.2 / UT, rel=1e-6, abs=0)


# ---------------------------------------------------------------- the lesser side
@pytest.mark.parametrize("first, second", [(5.0, 7.0), (7.0, 5.0)])
def test_balance_takes_the_lesser_side_in_either_order(tmp_path, first, second):
    low = {0: {"x": (0.45 + first * UT, 0.45 + second * UT)}}
    assert figures(tmp_path, low=part(5, 1.0, at=low))["balance_1v0_ut"] == pytest.approx(5.0, rel=1e-6, abs=0)


# ---------------------------------------------------------------- gm over the supply
def test_gm_is_the_slope_of_the_steps_by_hand(tmp_path):
    found = figures(tmp_path, top=part(5, 1.2, gm=5e-12), mid=part(5, 1.08, gm=4.5e-12), low=part(5, 1.0, gm=4e-12))
    # (0.01 * gm - (-0.01 * gm)) / 0.02 V gives gm back
    assert found["gm_1v2_ps"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert found["gm_ratio_1v08"] == pytest.approx(0.9, rel=1e-9, abs=0)
    assert found["gm_ratio_1v0"] == pytest.approx(0.8, rel=1e-9, abs=0)


@pytest.mark.parametrize("gm, meets", [(3.95e-12, False), (4.05e-12, True), (6.2e-12, True), (6.3e-12, False)])
def test_supply_ratio_just_either_side_of_the_row(tmp_path, gm, meets):
    ratio = figures(tmp_path, low=part(5, 1.0, gm=gm))["gm_ratio_1v0"]
    row = ROWS["supply_gm_1v0"]
    assert (row["min"] <= ratio <= row["max"]) is meets


def test_no_ratio_to_a_gm_that_is_not_positive(tmp_path):
    with pytest.raises(headroom.WalkError, match="no ratio"):
        figures(tmp_path, top=part(5, 1.2, gm=-1e-12))


# ---------------------------------------------------------------- walks that must fail
def test_missing_node_voltage_fails(tmp_path):
    columns = tuple(name for name in headroom.COLUMNS if name != "v(xdut.db2)")
    with pytest.raises(headroom.WalkError, match="expected the columns"):
        figures(tmp_path, walk(columns=columns))


def test_missing_walk_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / headroom.FILE).unlink()
    with pytest.raises(headroom.WalkError, match="is missing"):
        headroom.read_walks(tmp_path)


def test_garbled_line_fails(tmp_path):
    text = walk().replace("1.080000000e+00", "nan(", 1)
    with pytest.raises(headroom.WalkError, match="not a row of numbers"):
        figures(tmp_path, text)


def test_short_walk_fails(tmp_path):
    text = "\n".join(walk().splitlines()[:-1]) + "\n"
    with pytest.raises(headroom.WalkError, match="22 points"):
        figures(tmp_path, text)


def test_walk_at_another_supply_fails(tmp_path):
    with pytest.raises(headroom.WalkError, match="where its part 1v08 holds 1.08 V"):
        figures(tmp_path, mid=part(5, 1.1))


def test_first_part_that_leaves_the_corners_supply_fails(tmp_path):
    top = part(5, 1.2)
    top[3]["v(vdd)"] = 1.19
    with pytest.raises(headroom.WalkError, match="point 3 of the walk is 1.19 V where its part 1v2 holds 1.2 V"):
        figures(tmp_path, top=top)


def test_script_prints_figures_and_fails_without_its_walks(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(folder(tmp_path)))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "balance_1v0_ut = 12" in done.stdout
    (tmp_path / headroom.FILE).unlink()
    failed = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], env=env, capture_output=True, text=True)
    assert failed.returncode == 1 and "is missing" in failed.stderr
