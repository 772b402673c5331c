# ----------------------------------------------------------------------------
# test_edge.py
# Pair-drain headroom at the edges from written linearity walks
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("edge", ROOT / "benches" / "edge.py")
edge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edge)

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lowgm_ota.toml").read_text())["spec"]}
UT_27 = 8.617333e-5 * 300.15


# ---------------------------------------------------------------- walks
def walk(high=8.0, low=8.0, ut=UT_27, columns=edge.COLUMNS, points=edge.POINTS):
    """Text of a linearity walk whose X - S margins at the two edges are high and low, in UT."""
    lines = [" ".join(columns)]
    for index in range(points):
        row = {"v-sweep": index * 0.01, "v(xdut.x1)": 0.75, "v(xdut.s1)": 0.45, "v(xdut.x2)": 0.75, "v(xdut.s2)": 0.45}
        if index == edge.EDGE_HIGH:
            row["v(xdut.x1)"] = 0.45 + high * ut
        if index == edge.EDGE_LOW:
            row["v(xdut.x2)"] = 0.45 + low * ut
        lines.append(" ".join(f"{row[name]:.12e}" for name in columns))
    return "\n".join(lines) + "\n"


def figures(tmp_path, text, temperature="27"):
    (tmp_path / edge.FILE).write_text(text)
    found = edge.read(tmp_path / edge.FILE, edge.COLUMNS, edge.POINTS)
    return edge.figures(found, edge.thermal_voltage(temperature))


def test_edges_sit_where_the_linearity_deck_puts_them():
    deck = (ROOT / "benches" / "linearity.sp").read_text()
    assert "pwl(v(s), 0,0, 0.5,0.5, 1.5,-0.5)" in deck and "dc vs 0 1.5 0.01" in deck
    # d = s up to 0.5 and 1 - s after it
    assert edge.EDGE_HIGH * 0.01 == pytest.approx(0.3) and 1 - edge.EDGE_LOW * 0.01 == pytest.approx(-0.3)
    assert "wrdata linearity.txt v(xdut.x1) v(xdut.s1) v(xdut.x2) v(xdut.s2)" in deck


# ---------------------------------------------------------------- margins
def test_thermal_voltage_by_hand():
    # k T / q at 300.15 K is 25.865 mV
    assert edge.thermal_voltage("27") == pytest.approx(0.025865, rel=1e-4)
    assert edge.thermal_voltage("-20") == pytest.approx(8.617333e-5 * 253.15, rel=1e-12)


@pytest.mark.parametrize("margin, meets", [(3.99, False), (4.01, True)])
def test_edge_margin_just_either_side_of_the_row(tmp_path, margin, meets):
    found = figures(tmp_path, walk(high=margin, low=9.0))["edge_ut"]
    assert found == pytest.approx(margin, rel=1e-6, abs=0)
    assert (found >= ROWS["headroom_edge"]["min"]) is meets


@pytest.mark.parametrize("high, low", [(5.0, 8.0), (8.0, 5.0)])
def test_edge_takes_the_lesser_side_in_either_order(tmp_path, high, low):
    assert figures(tmp_path, walk(high=high, low=low))["edge_ut"] == pytest.approx(5.0, rel=1e-6, abs=0)


def test_a_colder_corner_divides_by_its_own_ut(tmp_path):
    text = walk(high=6.0, low=7.0, ut=8.617333e-5 * 253.15)
    assert figures(tmp_path, text, "-20")["edge_ut"] == pytest.approx(6.0, rel=1e-6, abs=0)


# ---------------------------------------------------------------- inputs that must fail
def test_missing_node_voltage_fails(tmp_path):
    columns = tuple(name for name in edge.COLUMNS if name != "v(xdut.s2)")
    with pytest.raises(edge.WalkError, match="expected the columns"):
        figures(tmp_path, walk(columns=columns))


def test_short_walk_fails(tmp_path):
    with pytest.raises(edge.WalkError, match="150 points"):
        figures(tmp_path, walk(points=150))


def test_garbled_line_fails(tmp_path):
    text = walk().replace("4.500000000000e-01", "0.45.0", 1)
    with pytest.raises(edge.WalkError, match="not a row of numbers"):
        figures(tmp_path, text)


@pytest.mark.parametrize("temperature, message", [(None, "not a number"), ("warm", "not a number"),
                                                  ("300", "outside -60 to 200 C")])
def test_a_temperature_that_is_missing_or_garbled_fails(temperature, message):
    with pytest.raises(edge.WalkError, match=message):
        edge.thermal_voltage(temperature)


def test_script_prints_the_figure_and_fails_without_its_walk(tmp_path):
    (tmp_path / edge.FILE).write_text(walk(high=6.0, low=7.0))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "edge.py")], env=env, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "edge_ut = 6"
    (tmp_path / edge.FILE).unlink()
    failed = subprocess.run([sys.executable, str(ROOT / "benches" / "edge.py")], env=env, capture_output=True, text=True)
    assert failed.returncode == 1 and "is missing" in failed.stderr
