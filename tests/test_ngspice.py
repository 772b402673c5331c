# ----------------------------------------------------------------------------
# test_ngspice.py
# Figure parser, runner failures and the tolerance of ratio_900
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from arlen_sizer import ngspice
from arlen_sizer.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
CELL = ROOT / "views" / "spice" / "spmirror.spice"
DESIGN = ROOT / "benches" / "design.inc"
FIGURES = ["ratio_900", "ratio_300", "vsd_mv"]


# ---------------------------------------------------------------- parser
def test_parser_reads_printed_figures():
    text = "Circuit: x\nratio_900 = 9.432223e+02\nratio_300 = 3.06e+02\nvsd_mv = 271.4\n"
    assert ngspice.parse_figures(text, FIGURES) == {"ratio_900": 943.2223, "ratio_300": 306.0, "vsd_mv": 271.4}


def test_parser_fails_on_a_missing_figure():
    with pytest.raises(SimulationError, match="no value for ratio_300"):
        ngspice.parse_figures("ratio_900 = 1\nvsd_mv = 2\n", FIGURES)


def test_parser_fails_on_a_garbled_value():
    with pytest.raises(SimulationError, match="ratio_900 has no number"):
        ngspice.parse_figures("ratio_900 = 9.4e+0x2\nratio_300 = 1\nvsd_mv = 2\n", FIGURES)


def test_parser_fails_on_an_ngspice_error():
    text = "Error: RHS \"x\" invalid\nratio_900 = 1\nratio_300 = 1\nvsd_mv = 2\n"
    with pytest.raises(SimulationError, match="ngspice reported"):
        ngspice.parse_figures(text, FIGURES)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run("t\n.end\n", tmp_path / "run", FIGURES)


def test_empty_bench_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(SimulationError, match="is empty"):
        ngspice.deck(empty, [CELL])


# ---------------------------------------------------------------- tolerance
@pytest.mark.ngspice
def test_ratio_moves_less_than_one_percent_between_abstol_1e15_and_1e16(tmp_path):
    # at -20 C, where abstol 1e-18 aborted the review's sweeps
    ratios = []
    for abstol in ("1e-15", "1e-16"):
        text = ngspice.deck(BENCH, [DESIGN, CELL], temp=-20, options=f"gmin=1e-18 abstol={abstol} reltol=1e-4")
        ratios.append(ngspice.run(text, tmp_path / abstol, FIGURES)["ratio_900"])
    assert abs(ratios[1] / ratios[0] - 1) < 0.01


# ---------------------------------------------------------------- hand calculation
@pytest.mark.ngspice
def test_diode_headroom_matches_the_hand_calculation(tmp_path):
    """I_unit = I_off exp(Vsd / n UT) (1 - exp(-Vsd / UT)) / (1 - exp(-0.13 V / UT)), at ff, 85 C.

    The unit's off current and slope are read at Vsd = 0.13 V. At the design's split current the
    diode sits near 2 UT, where the drain factor no longer stands at one, so Vsd is found by bisection.
    """
    unit = ROOT / "tests" / "cases" / "unit_leakage.sp"
    probe = ngspice.run(ngspice.deck(unit, [], process="ff", temp=85), tmp_path / "unit", ["off_pa", "on_pa"])
    slope = 0.1 / math.log(probe["on_pa"] / probe["off_pa"])
    bench = ngspice.run(ngspice.deck(BENCH, [DESIGN, CELL], process="ff", temp=85), tmp_path / "bench",
                        FIGURES + ["input_na"])
    unit = bench["input_na"] * 1e-9 / 12
    ut = 1.380649e-23 * (85 + 273.15) / 1.602176634e-19

    def carried(vsd):
        return probe["off_pa"] * 1e-12 * math.exp(vsd / slope) * (1 - math.exp(-vsd / ut)) / (1 - math.exp(-0.13 / ut))

    low, high = 1e-4, 0.5
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if carried(middle) < unit else (low, middle)
    hand_mv = 1000 * low

    assert abs(bench["vsd_mv"] / hand_mv - 1) < 0.05
