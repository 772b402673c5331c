# ----------------------------------------------------------------------------
# test_compare.py
# Tolerances, verdict and failures of the compare
# ----------------------------------------------------------------------------

import json
import math
import re
import statistics
from pathlib import Path

import pytest

from arlen_sizer import cli, compare, kit, model, ngspice
from arlen_sizer.compare import CHECKS, CompareError

ROOT   = Path(__file__).resolve().parents[1]
SLICE  = ROOT / "tests" / "cases" / "tables"
DESIGN = ROOT / "designs" / "lowgm_ota.toml"
CHECK  = {check.figure: check for check in CHECKS}

# ---------------------------------------------------------------- fake ngspice and model
# bench figures as the fake ngspice prints them, and the model values that match them
PRINTED = {"hold_pa": 0.017, "offset_mv": 1.5, "path_fa": -1.3, "tau_ms": 215.0, "noise_mv": 0.2377,
           "own_noise_mv": 0.2386, "gm_ps": 8.2, "inn_pa": 0.026, "idd_ua": 1.25, "nmos_na": 524.0,
           "pmos_na": 19.4, "go_ps": 0.084}
# the range sweep of an OTA that stays linear over the whole sweep, 8.2 pS, in amperes
PRINTED.update({f"range_{half}_{k}": sign * k * model.RANGE_STEP * 8.2e-12 for half, sign in (("up", 1), ("down", -1))
                for k in range(compare.RANGE_POINTS + 1)})
FULL_SCALE = compare.RANGE_POINTS * model.RANGE_STEP * 8.2e-12
OFFSETS = {seed: 0.5 * seed - 10 for seed in compare.SEEDS}


def printed(names, garble=None):
    return "\n".join(f"{name} = {'8.2x' if name == garble else PRINTED[name]}" for name in names) + "\n"


def fake_batch(garble=None):
    def batch(text, folder, name="run", limit=600):
        title = text.splitlines()[0]
        if "operating point" in title:
            Path(folder).mkdir(parents=True, exist_ok=True)
            lines = [".ic v(xdut.xota.da1) = 0.31", ".ic v(ibias) = 0.29", ".ic v(out) = 0.6015"]
            (Path(folder) / compare.NODE_FILE).write_text("* Circuit: fake\n" + "\n".join(lines) + "\n")
            return printed(compare.OP_FIGURES, garble)
        if "mismatch" in title:
            first, last = (int(re.search(rf"{key} = (\d+)", text).group(1)) for key in ("first_seed", "last_seed"))
            return "".join(f"offset_seed_{seed} = {OFFSETS[seed]}\n" for seed in range(first, last + 1))
        if "OTA" in title:
            return printed(compare.OTA_FIGURES + compare.RANGE_NAMES, garble)
        return printed(compare.GMC_FIGURES, garble)
    return batch


@pytest.fixture
def fake_model(monkeypatch):
    def predict(point, tables, corner):
        return model.Prediction(corner, gm=8.2e-12, tau=0.215, noise=0.2377e-3, inn_current=0.026e-12, offset=1.5e-3)

    def unit_current(tables, corner, device, vgs, vds):
        return 524e-9 if device == "sg13_lv_nmos" else 19.4e-9

    monkeypatch.setattr(model, "predict", predict)
    monkeypatch.setattr(model, "unit_current", unit_current)
    monkeypatch.setattr(model, "offset_sigma", lambda point, tables, corner: statistics.stdev(OFFSETS.values()) * 1e-3)
    monkeypatch.setattr(model, "linear_range", lambda point, tables, corner: 1.0)
    monkeypatch.setattr(model, "full_scale_current", lambda point, tables, corner: FULL_SCALE)
    return monkeypatch


@pytest.fixture
def fakes(fake_model):
    fake_model.setattr(ngspice, "require", lambda: None)
    fake_model.setattr(ngspice, "version", lambda: "ngspice-45")
    fake_model.setattr(ngspice, "batch", fake_batch())
    return fake_model


def run(tmp_path, *extra):
    return cli.main(["compare", "--design", str(DESIGN), "--tables", str(SLICE), "--build", str(tmp_path),
                     "--jobs", "2", *extra])


# ---------------------------------------------------------------- tolerances
def edge(check, side, share):
    """A prediction at share of the limit, above (side 1) or below (side -1) a simulated value of one unit."""
    simulated = check.scale
    if check.rule == "relative":
        return simulated * (1 + side * share * check.limit), simulated
    return simulated * (share * check.limit) ** side, simulated


@pytest.mark.parametrize("share", [0.99, 1.01])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("check", CHECKS, ids=[c.figure for c in CHECKS])
def test_tolerance_edges(check, side, share):
    error, passed, _ = compare.judge(check, *edge(check, side, share))
    assert passed == (share < 1)
    assert (error <= 1) == (share < 1)


@pytest.mark.parametrize("predicted, simulated, passed", [
    (9.9e-15, -2e-15, True),
    (-9.9e-15, 9.9e-15, True),
    (10.1e-15, 2e-15, False),
    (2e-15, 10.1e-15, False),
    (20e-15, -20e-15, False),
])
def test_inn_floor(predicted, simulated, passed):
    assert compare.judge(CHECK["INN current"], predicted, simulated)[1] == passed


# ---------------------------------------------------------------- worst figure
CORNERS = [model.Corner("typical", "tt", 27, 1.2), model.Corner("ff_hot", "ff", 85, 1.2, "bcs")]


def table_with(failures):
    simulated = {c.name: {check.figure: check.scale for check in CHECKS} for c in CORNERS}
    predicted = {c.name: dict(values) for c, values in zip(CORNERS, simulated.values())}
    for figure, corner, factor in failures:
        predicted[corner][figure] *= factor
    return compare.rows(CORNERS, predicted, simulated)


@pytest.mark.parametrize("failures, named", [
    ([("gm", "typical", 1.4), ("noise", "ff_hot", 1.6)], "compare FAIL: noise at ff_hot, predicted 1.6 mV"),
    ([("gm", "typical", 1.6), ("noise", "ff_hot", 1.4)], "compare FAIL: gm at typical, predicted 1.6 pS"),
    ([("PMOS unit", "ff_hot", 0.9), ("INN current", "typical", 3.0)], "compare FAIL: INN current at typical"),
    ([("INN current", "typical", 2.0), ("PMOS unit", "ff_hot", 0.9)], "compare FAIL: PMOS unit at ff_hot"),
    # equal errors: the first in the order of CHECKS, then of the corners
    ([("PMOS unit", "typical", 1.5), ("NMOS unit", "ff_hot", 1.5)], "compare FAIL: NMOS unit at ff_hot"),
    ([("gm", "ff_hot", 1.5), ("gm", "typical", 1.5)], "compare FAIL: gm at typical"),
])
def test_worst_figure_and_corner(failures, named):
    line = compare.verdict(table_with(failures), len(CORNERS))
    assert line.startswith(named)


def test_all_within_tolerance_pass():
    assert compare.verdict(table_with([]), 2) == "compare PASS: 17 figures at 2 corners within tolerance"


# ---------------------------------------------------------------- whole command on the fakes
def test_command_passes_and_rereads_its_simulated_figures(fakes, tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "[35/35]" in out
    assert "[34/34] model" in out
    assert out.rstrip().endswith("compare PASS: 89 figures at 11 corners within tolerance")
    assert (tmp_path / "compare" / "compare.csv").read_text().count("\n") == 90
    assert run(tmp_path, "--simulated", str(tmp_path / "compare" / "simulated.json")) == 0


def test_changed_bench_refuses_simulated_figures(fakes, tmp_path, capsys):
    assert run(tmp_path) == 0
    path = tmp_path / "compare" / "simulated.json"
    record = json.loads(path.read_text())
    record["files"]["benches/compare_gmc.sp"] = "0" * 64
    path.write_text(json.dumps(record))
    assert run(tmp_path, "--simulated", str(path)) == 2
    assert "was simulated from another benches/compare_gmc.sp" in capsys.readouterr().err


def test_model_fault_fails_naming_it(fakes, tmp_path, capsys):
    fakes.setattr(model, "unit_current",
                  lambda tables, corner, device, vgs, vds: 524e-9 if device == "sg13_lv_nmos" else 38e-9)
    assert run(tmp_path) == 1
    assert "compare FAIL: PMOS unit at typical, predicted 38 nA, simulated 19.4 nA, outside 5 %" in capsys.readouterr().out


def test_a_halved_model_range_fails(fakes, tmp_path, capsys):
    fakes.setattr(model, "linear_range", lambda point, tables, corner: 0.5)
    assert run(tmp_path) == 1
    assert "compare FAIL: range at typical, predicted 0.5 V, simulated 1 V, outside 25 %" in capsys.readouterr().out


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_a_doubled_halved_or_negated_full_scale_fails(fakes, tmp_path, capsys, factor):
    fakes.setattr(model, "full_scale_current", lambda point, tables, corner: factor * FULL_SCALE)
    assert run(tmp_path) == 1
    assert "compare FAIL: full scale at typical" in capsys.readouterr().out


@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_full_scale_just_inside_and_past_its_tolerance(fakes, tmp_path, capsys, share, passed):
    low = FULL_SCALE * (1 - share * CHECK["full scale"].limit)
    fakes.setattr(model, "full_scale_current", lambda point, tables, corner: low)
    assert run(tmp_path) == (0 if passed else 1)


def test_a_garbled_range_point_fails(fakes, tmp_path, capsys):
    fakes.setattr(ngspice, "batch", fake_batch(garble="range_down_7"))
    assert run(tmp_path) == 2
    assert "figure range_down_7 has no number" in capsys.readouterr().err


def test_the_range_of_a_bench_sweep_by_hand():
    """Linear to 0.3 V on each side and flat beyond: the slope at 0.3 V is half, so the span ends at 0.29 V."""
    found = {}
    for half, sign in (("up", 1), ("down", -1)):
        for k in range(compare.RANGE_POINTS + 1):
            found[f"range_{half}_{k}"] = sign * min(k, 30) * 1e-13
    assert compare.range_figure(found, "hand") == pytest.approx(0.58)


@pytest.mark.parametrize("up_end, down_end, least", [(3e-12, -2e-12, 2.043e-12), (2e-12, -3e-12, 1.957e-12)])
def test_the_full_scale_of_a_bench_sweep_by_hand(up_end, down_end, least):
    """Both halves start at 43 fA, so each end is measured from there and the lesser change is taken."""
    found = {}
    for half, end in (("up", up_end), ("down", down_end)):
        for k in range(compare.RANGE_POINTS + 1):
            found[f"range_{half}_{k}"] = 43e-15 + (end - 43e-15) * k / compare.RANGE_POINTS
    assert compare.full_scale_figure(found, "hand") == pytest.approx(least * 1e12)


def test_full_scale_of_halves_that_disagree_at_zero_fails():
    found = {f"range_{half}_{k}": k * 1e-13 for half in ("up", "down") for k in range(compare.RANGE_POINTS + 1)}
    found["range_down_0"] = 1e-13
    with pytest.raises(ngspice.SimulationError, match="hand: full scale: the two halves of a sweep start at 0"):
        compare.full_scale_figure(found, "hand")


def test_simulated_figures_without_a_full_scale_are_refused(fakes, tmp_path, capsys):
    assert run(tmp_path) == 0
    path = tmp_path / "compare" / "simulated.json"
    record = json.loads(path.read_text())
    del record["figures"]["ff_hot"]["full_scale_pa"]
    path.write_text(json.dumps(record))
    assert run(tmp_path, "--simulated", str(path)) == 2
    assert "holds no figure full_scale_pa at ff_hot" in capsys.readouterr().err


def test_the_typical_node_set_is_read_as_nodes_of_the_gmc_cell(tmp_path):
    path = tmp_path / "nodeset.inc"
    path.write_text("* generated\n.nodeset v(xdut.s1) = {0.43 + 0 * (vdd - 1.2)}\n.nodeset v(mid) = {0.6}\n")
    assert compare.cell_nodeset(path) == ".nodeset v(xdut.xota.s1) = {0.43 + 0 * (vdd - 1.2)}"


def test_a_node_set_without_nodes_of_the_ota_fails(tmp_path):
    path = tmp_path / "nodeset.inc"
    path.write_text(".nodeset v(mid) = {0.6}\n")
    with pytest.raises(CompareError, match="holds no node of the OTA"):
        compare.cell_nodeset(path)


def test_a_missing_node_set_fails_naming_its_writer(fakes, tmp_path, capsys):
    fakes.setattr(compare, "TYPICAL_NODES", tmp_path / "absent.inc")
    assert run(tmp_path) == 2
    assert "absent.inc is missing; arlen-sizer nominal (make nominal) writes it" in capsys.readouterr().err


def test_range_halves_that_disagree_at_zero_fail():
    found = {f"range_{half}_{k}": float(k) for half in ("up", "down") for k in range(compare.RANGE_POINTS + 1)}
    found["range_down_0"] = 1.0
    with pytest.raises(ngspice.SimulationError, match="hand: range: the two halves of a sweep start at 0 and 1"):
        compare.range_figure(found, "hand")


def test_a_worker_that_gets_no_run_folder_fails_at_once(fakes, tmp_path, capsys):
    class Taken(kit.RunFolders):
        def clear(self):
            pass

    # both folders held by another compare on the same build folder
    folders = Taken(tmp_path / "run", 2)
    folders.claim()
    folders.claim()
    fakes.setattr(compare, "run_folders", lambda build, jobs: folders)
    assert run(tmp_path) == 2
    assert "all 2 run folders under" in capsys.readouterr().err


def test_garbled_figure_fails(fakes, tmp_path, capsys):
    fakes.setattr(ngspice, "batch", fake_batch(garble="gm_ps"))
    assert run(tmp_path) == 2
    assert "figure gm_ps has no number: 'gm_ps = 8.2x'" in capsys.readouterr().err


def test_model_error_fails(fakes, tmp_path, capsys):
    fakes.setattr(model, "offset_sigma", lambda point, tables, corner: math.nan)
    assert run(tmp_path) == 2
    assert "offset sigma at typical gave nan" in capsys.readouterr().err


# ---------------------------------------------------------------- refusals
def test_missing_table_folder(fakes, tmp_path, capsys):
    assert cli.main(["compare", "--design", str(DESIGN), "--tables", str(tmp_path / "none"),
                     "--build", str(tmp_path)]) == 2
    assert "no table manifest" in capsys.readouterr().err


def test_ngspice_not_on_path(fake_model, tmp_path, capsys):
    fake_model.setenv("PATH", str(tmp_path))
    assert run(tmp_path) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_unknown_kit(capsys):
    assert cli.main(["compare", "--kit", "nokit"]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_corner_without_temperature(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(CompareError, match=r"\[\[corner\]\] 1 \(typical\) has no temp"):
        compare.corners(path)


def test_corners_of_the_specification():
    found = compare.corners()
    assert len(found) == 11 and found[0] == model.Corner("typical", "tt", 27, 1.2, "typ")
    assert {c.name: c.cap for c in found}["ff_hot"] == "bcs"


# ---------------------------------------------------------------- benches on stand-in cells
RC_CELL = """.subckt gmc_cell VDD VSS INP OUT IBIAS SEL300
R1 INP OUT 100G
C1 OUT VSS 2p
R2 IBIAS VSS 100k
.ends gmc_cell
"""

# a transconductance of 10 uS against the drain current of one PSP unit with mismatch
SINK_CELL = """.subckt gmc_cell VDD VSS INP OUT IBIAS SEL300
G1 VSS OUT INP OUT 10u
XM OUT IBIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
R2 IBIAS VSS 300k
.ends gmc_cell
"""


def stand_in(tmp_path, monkeypatch, text):
    cell = tmp_path / "gmc_cell.spice"
    cell.write_text(text)
    monkeypatch.setattr(compare, "WORKER_FOLDER", tmp_path / "run")
    files = {name: compare.BENCHES / f"{name}.sp" for name in ("compare_gmc", "compare_offset")}
    return {**files, "gmc_cell": cell}


@pytest.mark.ngspice
def test_gmc_bench_reads_tau_and_noise_of_an_rc(tmp_path, monkeypatch):
    """tau = RC, and onoise_total in V rms is kT/C times (2/pi)(atan(w1 tau) - atan(w0 tau)) for 1 Hz to 1 kHz."""
    files = stand_in(tmp_path, monkeypatch, RC_CELL)
    found, _ = compare.gmc_cell(compare.corners()[0], files, {})
    tau, kelvin = 100e9 * 2e-12, 300.15
    power = 1.380649e-23 * kelvin / 2e-12 * 2 / math.pi * (math.atan(2 * math.pi * 1000 * tau) - math.atan(2 * math.pi * tau))
    assert found["tau_ms"] == pytest.approx(1e3 * tau, rel=0.01)
    assert found["noise_mv"] == pytest.approx(1e3 * math.sqrt(power), rel=0.01)
    assert compare.noise_disagreement(found) < compare.NOISE_AGREEMENT


@pytest.mark.ngspice
def test_offset_bench_prints_one_figure_a_seed(tmp_path, monkeypatch):
    """OUT - INP = -ID / 10 uS, about -52 mV at the 524 nA of a unit at VGS 0.3 V."""
    files = stand_in(tmp_path, monkeypatch, SINK_CELL)
    samples, _ = compare.offset_samples(compare.corners()[0], files, {}, 3, 5)
    assert sorted(samples) == [3, 4, 5]
    assert len(set(samples.values())) == 3
    assert all(-80 < value < -30 for value in samples.values())


# ---------------------------------------------------------------- node files
def test_a_node_file_of_the_gmc_cell_needs_its_own_nodes():
    with pytest.raises(ngspice.SimulationError, match="holds no voltage of OUT, of IBIAS"):
        compare.read_nodes(".ic v(out) = 0.6\n", "op_nodes.ic")


def test_a_node_voltage_that_is_not_finite_fails():
    with pytest.raises(ngspice.SimulationError, match="is not a finite voltage"):
        compare.read_nodes(".ic v(out) = nan\n.ic v(ibias) = 0.3\n.ic v(xdut.xota.s1) = 0.4\n", "op_nodes.ic")
