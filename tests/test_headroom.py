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
SPEC = importlib.util.spec_from_file_location("headroom", ROOT / "benches" / "headroom.py")
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)

UT = 0.025
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lowgm_ota.toml").read_text())["spec"]}


# ---------------------------------------------------------------- walks
def node_set(vdd, x=(0.75, 0.75), s=(0.45, 0.45), db=(0.9, 0.9), da=(0.95, 0.95)):
    return {"v(vdd)": vdd, "v(ut)": UT, "i(vout)": 0.0,
            "v(xdut.x1)": x[0], "v(xdut.x2)": x[1], "v(xdut.s1)": s[0], "v(xdut.s2)": s[1],
            "v(xdut.db1)": db[0], "v(xdut.db2)": db[1], "v(xdut.da1)": da[0], "v(xdut.da2)": da[1]}


def gm_steps(points, gm):
    """Output currents of a walk whose +-10 mV steps give gm."""
    currents = [0.0] * points
    currents[1], currents[3] = 0.01 * gm, -0.01 * gm
    return currents


def walk(points, vdd, gm=5e-12, at=None, columns=headroom.COLUMNS):
    rows = []
    currents = gm_steps(points, gm)
    for index in range(points):
        values = node_set(vdd, **(at or {}).get(index, {}))
        values["v-sweep"] = index * headroom.STEP
        values["i(vout)"] = currents[index]
        rows.append(values)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{row[name]:.9e}" for name in columns) for row in rows]
    return "\n".join(lines) + "\n"


def folder(tmp_path, top=None, mid=None, low=None):
    """The three walk files of one run; each argument overrides one walk's text."""
    texts = {"1v2": top or walk(29, 1.2), "1v08": mid or walk(5, 1.08), "1v0": low or walk(5, 1.0)}
    for label, text in texts.items():
        (tmp_path / headroom.WALKS[label][0]).write_text(text)
    return tmp_path


def figures(tmp_path, **walks):
    return headroom.figures(headroom.read_walks(folder(tmp_path, **walks)))


# ---------------------------------------------------------------- margins against the rows
@pytest.mark.parametrize("margin, meets", [(3.99, False), (4.01, True)])
def test_edge_margin_just_either_side_of_the_row(tmp_path, margin, meets):
    edge = {headroom.EDGE_HIGH: {"x": (0.45 + margin * UT, 0.75)}}
    found = figures(tmp_path, top=walk(29, 1.2, at=edge))["edge_ut"]
    assert found == pytest.approx(margin, rel=1e-6, abs=0)
    assert (found >= ROWS["headroom_edge"]["min"]) is meets


@pytest.mark.parametrize("label", ["1v08", "1v0"])
@pytest.mark.parametrize("margin, meets", [(3.99, False), (4.01, True)])
def test_dump_margin_just_either_side_of_the_row(tmp_path, label, margin, meets):
    low = {0: {"db": (0.75 + margin * UT, 0.9)}}
    text = walk(5, headroom.WALKS[label][2], at=low)
    found = figures(tmp_path, **{"mid" if label == "1v08" else "low": text})[f"db_{label}_ut"]
    assert found == pytest.approx(margin, rel=1e-6, abs=0)
    assert (found >= ROWS[f"headroom_db_{label}"]["min"]) is meets


def test_mirror_and_balance_margins_are_read_at_zero_input(tmp_path):
    low = {0: {"da": (0.75 + 4.5 * UT, 0.95), "s": (0.45, 0.75 - 6 * UT)}}
    found = figures(tmp_path, low=walk(5, 1.0, at=low))
    assert found["da_1v0_ut"] == pytest.approx(4.5, rel=1e-6, abs=0)
    assert found["balance_1v0_ut"] == pytest.approx(6.0, rel=1e-6, abs=0)
    assert found["da_1v08_ut"] == pytest.approx(0.2 / UT, rel=1e-6, abs=0)


# ---------------------------------------------------------------- the lesser side
@pytest.mark.parametrize("first, second", [(5.0, 7.0), (7.0, 5.0)])
def test_balance_takes_the_lesser_side_in_either_order(tmp_path, first, second):
    low = {0: {"x": (0.45 + first * UT, 0.45 + second * UT)}}
    assert figures(tmp_path, low=walk(5, 1.0, at=low))["balance_1v0_ut"] == pytest.approx(5.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("high, low", [(5.0, 8.0), (8.0, 5.0)])
def test_edge_takes_the_side_that_carries_the_most_in_either_order(tmp_path, high, low):
    at = {headroom.EDGE_HIGH: {"x": (0.45 + high * UT, 0.75)}, headroom.EDGE_LOW: {"x": (0.75, 0.45 + low * UT)}}
    assert figures(tmp_path, top=walk(29, 1.2, at=at))["edge_ut"] == pytest.approx(5.0, rel=1e-6, abs=0)


# ---------------------------------------------------------------- gm over the supply
def test_gm_is_the_slope_of_the_steps_by_hand(tmp_path):
    found = figures(tmp_path, top=walk(29, 1.2, gm=5e-12), mid=walk(5, 1.08, gm=4.5e-12), low=walk(5, 1.0, gm=4e-12))
    # (0.01 * gm - (-0.01 * gm)) / 0.02 V gives gm back
    assert found["gm_1v2_ps"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert found["gm_ratio_1v08"] == pytest.approx(0.9, rel=1e-9, abs=0)
    assert found["gm_ratio_1v0"] == pytest.approx(0.8, rel=1e-9, abs=0)


@pytest.mark.parametrize("gm, meets", [(3.95e-12, False), (4.05e-12, True), (6.2e-12, True), (6.3e-12, False)])
def test_supply_ratio_just_either_side_of_the_row(tmp_path, gm, meets):
    ratio = figures(tmp_path, low=walk(5, 1.0, gm=gm))["gm_ratio_1v0"]
    row = ROWS["supply_gm_1v0"]
    assert (row["min"] <= ratio <= row["max"]) is meets


def test_no_ratio_to_a_gm_that_is_not_positive(tmp_path):
    with pytest.raises(headroom.WalkError, match="no ratio"):
        figures(tmp_path, top=walk(29, 1.2, gm=-1e-12))


# ---------------------------------------------------------------- walks that must fail
def test_missing_node_voltage_fails(tmp_path):
    columns = tuple(name for name in headroom.COLUMNS if name != "v(xdut.db2)")
    text = walk(5, 1.0, columns=columns)
    with pytest.raises(headroom.WalkError, match="expected the columns"):
        figures(tmp_path, low=text)


def test_missing_walk_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "headroom_1v08.txt").unlink()
    with pytest.raises(headroom.WalkError, match="is missing"):
        headroom.read_walks(tmp_path)


def test_garbled_line_fails(tmp_path):
    text = walk(5, 1.0).replace("1.000000000e+00", "nan(", 1)
    with pytest.raises(headroom.WalkError, match="not a row of numbers"):
        figures(tmp_path, low=text)


def test_short_walk_fails(tmp_path):
    text = "\n".join(walk(29, 1.2).splitlines()[:-1]) + "\n"
    with pytest.raises(headroom.WalkError, match="28 points"):
        figures(tmp_path, top=text)


def test_walk_at_another_supply_fails(tmp_path):
    with pytest.raises(headroom.WalkError, match="where the walk holds 1.08 V"):
        figures(tmp_path, mid=walk(5, 1.1))


def test_script_prints_figures_and_fails_without_its_walks(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(folder(tmp_path)))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "edge_ut = 12" in done.stdout
    (tmp_path / "headroom_1v0.txt").unlink()
    failed = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], env=env, capture_output=True, text=True)
    assert failed.returncode == 1 and "is missing" in failed.stderr
