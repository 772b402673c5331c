# ----------------------------------------------------------------------------
# test_tables.py
# Device tables: files, lookup bounds and hand comparisons
# ----------------------------------------------------------------------------

import json
import math
import shutil
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from arlen_sizer import cli, kit, ngspice, tables
from arlen_sizer.ngspice import SimulationError
from arlen_sizer.tables import DeviceTable, TableError, TableRangeError, TableSet

ROOT   = Path(__file__).resolve().parents[1]
SLICE  = ROOT / "tests" / "cases" / "tables"
BENCHES = ROOT / "benches"
UNIT   = 0.5e-6
NMOS   = "sg13_lv_nmos"
PMOS   = "sg13_lv_pmos"
CHARGE = 1.602176634e-19
KELVIN = 1.380649e-23


def within(actual, expected, rel):
    """Relative agreement; pytest.approx would also pass anything within 1e-12 of a femtoampere."""
    return math.isfinite(actual) and abs(actual / expected - 1) <= rel


def thermal_voltage(celsius):
    return KELVIN * (celsius + 273.15) / CHARGE


@pytest.fixture(scope="module")
def slice_set():
    return TableSet(SLICE)


def copy_slice(folder):
    shutil.copytree(SLICE, folder)
    return folder


def edit(path, change):
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document))


# ---------------------------------------------------------------- synthetic tables
TINY = tables.Grid(name="tiny", widths=(UNIT,), lengths=(0.5e-6, 2e-6), vsb=(0.0,), vds=(0.6, 1.2),
                   vgs_start=0.0, vgs_stop=0.4, vgs_step=0.1, gm_id=())


def synthetic(dc=None):
    head = {"device": NMOS, "section": "mos_tt", "process": "tt", "temperature": 27, "grid": asdict(TINY)}
    shape = TINY.shape()
    vgs = np.broadcast_to(np.array(TINY.vgs), shape)
    data = {name: np.ones(shape) for name in tables.QUANTITIES}
    data["id"] = 1e-12 * np.exp(vgs / 0.035)
    data["gm"] = data["id"] / 0.035
    data["vth"] = 0.3 + 0.1 * vgs
    data.update(dc or {})
    return DeviceTable(head, data, None)


def test_log_interpolation_is_exact_for_an_exponential():
    table = synthetic()
    assert within(table.value("id", UNIT, 0.5e-6, 0.25, 0.6), 1e-12 * math.exp(0.25 / 0.035), 1e-9)


def test_linear_quantities_interpolate_on_a_straight_line():
    assert synthetic().value("vth", UNIT, 0.5e-6, 0.25, 0.6) == pytest.approx(0.325, rel=1e-12)


def test_a_sign_change_between_grid_points_interpolates_linearly():
    shape = TINY.shape()
    igd = np.where(np.broadcast_to(np.array(TINY.vgs), shape) < 0.25, -1e-15, 1e-15)
    assert abs(synthetic({"igd_overlap": igd}).value("igd_overlap", UNIT, 0.5e-6, 0.25, 0.6)) < 1e-30


@pytest.mark.parametrize("peak, vgs_at_18", [(0, 0.225), (2, 0.2 + 0.1 * 12 / 18)])
def test_the_gm_id_branch_starts_at_the_greatest_gm_id(peak, vgs_at_18):
    ratio = np.array([20.0, 25.0, 30.0, 12.0, 6.0]) if peak == 2 else np.array([30.0, 25.0, 20.0, 12.0, 6.0])
    shape = TINY.shape()
    current = np.full(shape, 1e-9)
    table = synthetic({"id": current, "gm": current * np.broadcast_to(ratio, shape)})
    vgs, branch = table.gm_id_branch(UNIT, 0.5e-6, 0.6)
    assert branch[0] == pytest.approx(30.0) and vgs[0] == pytest.approx(TINY.vgs[peak])
    assert table.vgs_at_gm_id(18.0, UNIT, 0.5e-6, 0.6) == pytest.approx(vgs_at_18)


def test_gm_id_above_the_peak_is_refused():
    with pytest.raises(TableRangeError, match="above the peak"):
        synthetic().vgs_at_gm_id(1 / 0.035 + 0.1, UNIT, 0.5e-6, 0.6)


# ---------------------------------------------------------------- bounds
BOUNDS = [
    ("width",  "below", dict(width=UNIT * (1 - 1e-6))),
    ("width",  "above", dict(width=UNIT * (1 + 1e-6))),
    ("length", "below", dict(length=0.13e-6 * (1 - 1e-6))),
    ("length", "above", dict(length=2e-6 * (1 + 1e-6))),
    ("vsb",    "below", dict(vsb=-1e-6)),
    ("vsb",    "above", dict(vsb=0.4 + 1e-6)),
    ("vds",    "below", dict(vds=0.05 - 1e-6)),
    ("vds",    "above", dict(vds=1.2 + 1e-6)),
    ("vgs",    "below", dict(vgs=-0.2 - 1e-6)),
    ("vgs",    "above", dict(vgs=1.2 + 1e-6)),
]


@pytest.mark.parametrize("axis, side, change", BOUNDS, ids=[f"{a}-{s}" for a, s, _ in BOUNDS])
def test_a_lookup_just_outside_a_grid_bound_raises(slice_set, axis, side, change):
    table = slice_set.table(NMOS, "tt", 27)
    point = dict(width=UNIT, length=0.5e-6, vgs=0.3, vds=0.6, vsb=0.0)
    assert math.isfinite(table.value("gm", **point))
    with pytest.raises(TableRangeError, match=rf"gm: {axis} = .* is {side} the grid's"):
        table.value("gm", **{**point, **change})


@pytest.mark.parametrize("axis, edge", [("length", 0.13e-6), ("length", 2e-6), ("vds", 0.05), ("vgs", 1.2), ("vsb", 0.4)])
def test_a_lookup_on_a_grid_bound_holds(slice_set, axis, edge):
    point = dict(width=UNIT, length=0.5e-6, vgs=0.3, vds=0.6, vsb=0.0)
    assert math.isfinite(slice_set.table(PMOS, "ff", 27).value("id", **{**point, axis: edge}))


def test_noise_outside_the_tabulated_gm_id_raises(slice_set):
    table = slice_set.table(NMOS, "tt", 27)
    top = np.nanmax(table.noise_data["gm_id"][0, 1, 0])
    low = np.nanmin(table.noise_data["gm_id"][0, 1, 0])
    assert table.noise(UNIT, 0.5e-6, float(top), 1, 1e-9, 0.6) > 0
    assert table.noise(UNIT, 0.5e-6, float(low), "white", 1e-6, 0.6) > 0
    with pytest.raises(TableRangeError, match="noise s_1hz: gm/ID = .* is outside the tabulated"):
        table.noise(UNIT, 0.5e-6, float(top) * (1 + 1e-6), 1, 1e-9, 0.6)
    with pytest.raises(TableRangeError, match="noise s_white: gm/ID = .* is outside the tabulated"):
        table.noise(UNIT, 0.5e-6, float(low) * (1 - 1e-6), "white", 1e-6, 0.6)
    with pytest.raises(TableRangeError, match="noise s_1hz: noise_vds = 0.5999999 V is below the grid's lower bound 0.6 V"):
        table.noise(UNIT, 0.5e-6, 20.0, 1, 1e-9, 0.6 - 1e-7)
    with pytest.raises(TableRangeError, match="noise_vds = 1.2000001 V is above the grid's upper bound 1.2 V"):
        table.noise(UNIT, 0.5e-6, 20.0, 1, 1e-9, 1.2 + 1e-7)


def test_an_unknown_quantity_or_frequency_is_refused(slice_set):
    table = slice_set.table(NMOS, "tt", 27)
    with pytest.raises(TableError, match="quantity 'gmx' is not tabulated"):
        table.value("gmx", UNIT, 0.5e-6, 0.3, 0.6)
    with pytest.raises(TableError, match="not 1000"):
        table.noise(UNIT, 0.5e-6, 20.0, 1000, 1e-9, 0.6)
    with pytest.raises(TableError, match="current = -1e-09 is not a positive number"):
        table.noise(UNIT, 0.5e-6, 20.0, 1, -1e-9, 0.6)


# ---------------------------------------------------------------- files
def test_a_grid_point_returns_the_stored_value(slice_set):
    table = slice_set.table(NMOS, "tt", 27)
    stored = json.loads((SLICE / "sg13_lv_nmos_tt_27C.json").read_text())["dc"]["gm"]
    index = np.ravel_multi_index((0, 1, 1, 1, 10), table.grid.shape())
    assert table.value("gm", UNIT, 0.5e-6, table.grid.vgs[10], 0.6, 0.4) == stored[index]


def test_a_garbled_table_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    path = folder / "sg13_lv_nmos_tt_27C.json"
    text = path.read_text()
    path.write_text(text.replace('"gm": [', '"gm": [x', 1))
    with pytest.raises(TableError, match="not readable, truncated or garbled"):
        TableSet(folder).table(NMOS, "tt", 27)


def test_a_truncated_table_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    path = folder / "sg13_lv_pmos_ff_27C.json"
    path.write_text(path.read_text()[: len(path.read_text()) // 2])
    with pytest.raises(TableError, match="not readable, truncated or garbled"):
        TableSet(folder).table(PMOS, "ff", 27)


def test_a_short_array_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    edit(folder / "sg13_lv_nmos_tt_27C.json", lambda d: d["dc"]["cgg"].pop())
    with pytest.raises(TableError, match="dc cgg has .* values where the grid has"):
        TableSet(folder).table(NMOS, "tt", 27)


def test_a_missing_quantity_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    edit(folder / "sg13_lv_nmos_tt_27C.json", lambda d: d["noise"].pop("s_white"))
    with pytest.raises(TableError, match="lacks the entry 's_white'"):
        TableSet(folder).table(NMOS, "tt", 27)


def test_a_text_value_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    edit(folder / "sg13_lv_nmos_tt_27C.json", lambda d: d["dc"]["vth"].__setitem__(3, "0.3x"))
    with pytest.raises(TableError, match="dc vth holds a value that is not a number"):
        TableSet(folder).table(NMOS, "tt", 27)


def test_a_missing_table_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    with pytest.raises(TableError, match=r"is missing; run arlen-sizer tables --slice \(make table-slice\)"):
        TableSet(folder).table(NMOS, "ss", 27)


def test_a_missing_manifest_fails(tmp_path):
    with pytest.raises(TableError, match="no table manifest"):
        TableSet(tmp_path)


@pytest.mark.parametrize("parent, name, target", [("build", "compare-tables", "make compare-tables"),
                                                  ("build", "tables", "make tables"),
                                                  ("build", "study-tables", "make study-tables")])
def test_a_missing_manifest_names_the_target_of_its_folder(tmp_path, parent, name, target):
    with pytest.raises(TableError, match=f"no table manifest at .*; run {target}$"):
        TableSet(tmp_path / parent / name)


def test_a_missing_manifest_of_another_folder_names_the_command(tmp_path):
    with pytest.raises(TableError, match=f"build them with arlen-sizer tables --out {tmp_path / 'mine'}"):
        TableSet(tmp_path / "mine")


def test_a_blend_of_blocks_weighs_each_element():
    blocks = np.array([np.full((2, 3, 4), 1.0), np.full((2, 3, 4), 4.0)])
    blocks[1, 0, 0, 0] = -4.0
    blended = DeviceTable.blend(blocks, [0.5, 0.5], linear=False)
    assert blended.shape == (2, 3, 4)
    assert blended[1, 2, 3] == pytest.approx(2.0)
    # a column that changes sign is blended on a straight line
    assert blended[0, 0, 0] == pytest.approx(-1.5)
    assert DeviceTable.blend(blocks, [0.25, 0.75], linear=True)[1, 1, 1] == pytest.approx(3.25)


@pytest.mark.parametrize("requested, held", [("tt", "ff"), ("ff", "tt")])
def test_a_process_label_that_differs_from_the_manifest_fails(tmp_path, requested, held):
    folder = copy_slice(tmp_path / "tables")
    shutil.copy(folder / f"sg13_lv_nmos_{held}_27C.json", folder / f"sg13_lv_nmos_{requested}_27C.json")
    with pytest.raises(TableError, match=f"holds process '{held}' in its manifest, not '{requested}'"):
        TableSet(folder).table(NMOS, requested, 27)


def test_a_section_that_differs_from_the_process_fails(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    edit(folder / "sg13_lv_nmos_tt_27C.json", lambda d: d["manifest"].__setitem__("section", "mos_ff"))
    with pytest.raises(TableError, match="names section mos_ff for process tt"):
        TableSet(folder).table(NMOS, "tt", 27)


def test_tables_of_another_kit_build_fail(tmp_path):
    folder = copy_slice(tmp_path / "tables")
    edit(folder / "manifest.json", lambda d: d["identity"].__setitem__("cornerMOSlv.lib", "0" * 16))
    with pytest.raises(TableError, match="were built on .* run arlen-sizer tables --slice"):
        TableSet(folder)


# ---------------------------------------------------------------- parsers
@pytest.mark.parametrize("text, message", [
    (" v-sweep a b\n0.0 1.0 2.0\n0.1 1.x 2.0\n", "line 3: a value is not a number"),
    (" v-sweep a b\n0.0 1.0 2.0\n", "holds 1 sweep points where the grid has 2"),
    (" v-sweep a c\n0.0 1.0 2.0\n0.1 1.0 2.0\n", "where the deck saved 2 vectors"),
    (" v-sweep a b\n0.0 1.0 2.0\n0.1 1.0\n", "line 3 has 2 values where the header names 3"),
    (" v-sweep a b\n0.0 1.0 2.0\n0.2 1.0 2.0\n", "line 3 is at vg = 0.2 V, not 0.1 V"),
], ids=["garbled", "short", "other-columns", "cut-row", "off-grid"])
def test_a_bad_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.parse_sweep(path, ["a", "b"], (0.0, 0.1), 1)


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(TableError, match="wrote no sweep file"):
        tables.parse_sweep(tmp_path / "absent.txt", ["a"], (0.0,), 1)


def test_a_noise_line_cut_short_fails():
    text = "point 1 0 0 1e-9 2e-8 3e-27\nnoise 1 0 0 1e-20 1e-21\n"
    with pytest.raises(TableError, match="has 2 values, not 3"):
        tables.parse_noise(text, [(1, 0, 0, 0.3)], replace(TINY, gm_id=(20,)))


def test_a_missing_noise_result_fails():
    with pytest.raises(TableError, match="printed no noise result for device 1"):
        tables.parse_noise("point 1 0 0 1e-9 2e-8 3e-27\n", [(1, 0, 0, 0.3)], replace(TINY, gm_id=(20,)))


def test_an_ngspice_error_in_the_noise_run_fails():
    with pytest.raises(SimulationError, match="ngspice reported"):
        tables.parse_noise("Error: no such vector onoise_spectrum\n", [(1, 0, 0, 0.3)], TINY)


@pytest.mark.parametrize("order", [1, -1])
def test_the_farthest_comparison_is_found_above_and_below_one(order):
    rows = [("a", NMOS, "tt", 1.2, 1.0, ""), ("b", NMOS, "tt", 1.0, 1.3, ""), ("c", NMOS, "tt", 0.9, 1.0, "")][::order]
    assert tables.farthest(rows)[0] == "b"
    rows = [("a", NMOS, "tt", 1.4, 1.0, ""), ("b", NMOS, "tt", 1.0, 1.3, "")][::order]
    assert tables.farthest(rows)[0] == "a"
    with pytest.raises(TableError, match="no comparisons"):
        tables.farthest([])


# ---------------------------------------------------------------- runner
def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        tables.generate(tmp_path / "out", tmp_path / "runs", grid=tables.SLICE, jobs=1)


def test_the_command_refuses_the_kit_nokit(capsys, tmp_path):
    assert cli.main(["tables", "--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (dict(devices=("nodevice",)), "device 'nodevice' is not tabulated"),
    (dict(processes=("xx",)), "process 'xx'"),
    (dict(temperatures=(200,)), "temperature 200"),
    (dict(jobs=-1), "jobs = -1"),
])
def test_a_bad_request_is_refused(tmp_path, change, message):
    with pytest.raises((TableError, kit.KitError), match=message):
        tables.generate(tmp_path / "out", tmp_path / "runs", grid=tables.SLICE, **change)


@pytest.mark.ngspice
def test_the_slice_reproduces_from_its_generator(tmp_path, capsys):
    generator = json.loads((SLICE / "manifest.json").read_text())["generator"]
    assert generator.startswith("arlen-sizer tables --slice")
    out = tmp_path / "slice"
    assert cli.main(["tables", "--slice", "--build", str(tmp_path), "--out", str(out), "--jobs", "2"]) == 0
    printed = capsys.readouterr().out
    assert "[4/4]" in printed and "wrote 4 tables" in printed
    committed = sorted(path.name for path in SLICE.iterdir())
    assert sorted(path.name for path in out.iterdir()) == committed
    for name in committed:
        assert (out / name).read_text() == (SLICE / name).read_text(), name


# ---------------------------------------------------------------- hand comparisons
@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("process", tables.SLICE_PROCESSES)
def test_weak_inversion_gm_id_matches_one_over_n_ut(slice_set, device, process):
    """n from the slope of ln ID over 50 mV above the peak; gm/ID from PSP's gm at both ends."""
    table = slice_set.table(device, process, 27)
    factor, low, high = tables.slope_factor(table)
    assert 1.0 < factor < 1.6
    gm_id = 0.5 * (table.gm_id(UNIT, UNIT, low, 0.6) + table.gm_id(UNIT, UNIT, high, 0.6))
    assert within(gm_id * factor * thermal_voltage(27), 1.0, 0.02)


PLAN_OFF_CURRENT = tables.PLAN_OFF_CURRENT
ROUNDED = "the plan gives 0.03 pA to one digit and the table 0.0329 pA, inside its rounding but 9.7 % above"

PROBE = tables.Grid(name="probe", widths=(UNIT, 2e-6), lengths=(UNIT, 10e-6), vsb=(0.0,), vds=(0.6,),
                    vgs_start=-0.1, vgs_stop=0.6, vgs_step=0.05, gm_id=())
PROBE_CORNERS = (("ss", -20), ("tt", 27), ("tt", 85), ("ff", 85))


@pytest.fixture(scope="module")
def probe_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    sets = {}
    for process, temperature in PROBE_CORNERS:
        out = folder / f"{process}_{temperature}"
        tables.generate(out, folder / "runs", processes=(process,), temperatures=(temperature,),
                        grid=PROBE, jobs=2, progress=lambda line: None)
        sets[(process, temperature)] = TableSet(out)
    return sets


@pytest.mark.ngspice
@pytest.mark.parametrize("device, process, temperature, plan", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=ROUNDED)) if case[:3] == (PMOS, "ss", -20) else case
    for case in PLAN_OFF_CURRENT
], ids=[f"{d[-4:]}-{p}-{t}" for d, p, t, _ in PLAN_OFF_CURRENT])
def test_off_current_matches_the_plan_within_5_percent(slice_set, probe_set, device, process, temperature, plan):
    source = slice_set if temperature == 27 and process in tables.SLICE_PROCESSES else probe_set[(process, temperature)]
    assert within(source.table(device, process, temperature).off_current(UNIT, UNIT, 0.6), plan, 0.05)


@pytest.mark.ngspice
@pytest.mark.parametrize("vgs, plan", tables.PLAN_GATE_DENSITY)
def test_gate_density_matches_the_plan(probe_set, vgs, plan):
    """The plan's rounded probe figures per square micron; 30 % still catches a factor of 2."""
    table = probe_set[("tt", 27)].table(NMOS, "tt", 27)
    assert within(table.gate_density(2e-6, 10e-6, vgs, 0.6) * 1e-12, plan, 0.30)


@pytest.fixture(scope="module")
def gate_probe(tmp_path_factory):
    text = ngspice.deck(BENCHES / "unit_gate.sp", [])
    return ngspice.run(text, tmp_path_factory.mktemp("gate"), tables.GATE_FIGURES)


@pytest.mark.ngspice
def test_the_report_rows_of_the_pmos_overlap_keep_the_probe_sign(slice_set, gate_probe):
    nmos, pmos = slice_set.table(NMOS, "tt", 27), slice_set.table(PMOS, "tt", 27)
    rows = tables.gate_rows(nmos, pmos, gate_probe)
    (row,) = [r for r in rows if r[1] == PMOS and r[0].startswith("overlap")]
    value, reference = row[3], row[4]
    assert reference == pytest.approx(1e-15 * gate_probe["p_overlap_fa"], abs=0)
    assert (value > 0) == (reference > 0)
    assert value / reference == pytest.approx(1.0, rel=0.01)


@pytest.mark.ngspice
def test_overlap_current_at_vgd_minus_0_6_matches_the_plan(slice_set):
    """About 42 fA per 0.5 um unit (architecture, section 1.1); 25 % still catches a factor of 2."""
    edge = slice_set.table(NMOS, "tt", 27).overlap_per_edge(UNIT, UNIT, 0.0, -0.6)
    assert within(-edge * UNIT, tables.PLAN_OVERLAP_PER_UNIT, 0.25)


@pytest.mark.ngspice
def test_gate_current_matches_a_direct_probe_of_one_unit(slice_set, gate_probe):
    nmos, pmos = slice_set.table(NMOS, "tt", 27), slice_set.table(PMOS, "tt", 27)
    assert within(nmos.overlap_per_edge(UNIT, UNIT, 0.0, -0.6) * UNIT * 1e15, gate_probe["n_overlap_fa"], 0.01)
    assert within(nmos.gate_current(UNIT, UNIT, 0.0, -0.6)["ig"] * 1e15, gate_probe["n_gate_fa"], 0.01)
    assert within(pmos.overlap_per_edge(UNIT, UNIT, 0.0, -0.6) * UNIT * 1e15, gate_probe["p_overlap_fa"], 0.01)
    assert within(pmos.gate_current(UNIT, UNIT, 0.0, -0.6)["ig"] * 1e15, gate_probe["p_gate_fa"], 0.01)

    # between VGS grid points of the slice
    off_grid = nmos.gate_current(UNIT, UNIT, 0.125, -0.475)
    assert within(off_grid["igd_overlap"] * 1e15, gate_probe["n_overlap_off_grid_fa"], 0.05)
    assert within(off_grid["ig"] * 1e15, gate_probe["n_gate_off_grid_fa"], 0.05)


@pytest.fixture(scope="module")
def noise_probe(tmp_path_factory):
    text = ngspice.deck(BENCHES / "unit_noise.sp", [])
    return ngspice.run(text, tmp_path_factory.mktemp("noise"), tables.NOISE_FIGURES)


@pytest.mark.ngspice
@pytest.mark.parametrize("device, side", [(NMOS, "n"), (PMOS, "p"), (NMOS, "w")],
                         ids=["nmos-moderate", "pmos-weak", "nmos-at-16.6nA"])
@pytest.mark.parametrize("frequency", [1, 10, 100, "white"])
def test_noise_matches_a_direct_noise_run(slice_set, noise_probe, device, side, frequency):
    gm_id = noise_probe[f"{side}_gm"] / noise_probe[f"{side}_id"]
    name = tables.NOISE_FREQUENCIES[frequency]
    table = slice_set.table(device, "tt", 27)
    current = noise_probe[f"{side}_id"]
    assert within(table.noise(UNIT, UNIT, gm_id, frequency, current, 0.6), noise_probe[f"{side}_{name}"], 0.05)


@pytest.mark.xfail(strict=True, reason="the table gives 3.85e-7 and a direct .noise run of the unit at 16.6 nA and "
                   "VDS = 0.6 V gives 3.82e-7, 28 and 27 % above the review's figure, whose drain voltage is not stated")
def test_flicker_of_the_split_unit_matches_the_review(slice_set):
    """S_id / I^2 = 3.0e-7 at 1 Hz for one 0.5/0.5 um unit at 16.6 nA (design review, finding 1.4)."""
    unit_current, plan = tables.REVIEW_FLICKER
    table = slice_set.table(NMOS, "tt", 27)
    vgs = table.vgs_at_current(unit_current, UNIT, UNIT, 0.6)
    assert within(table.value("id", UNIT, UNIT, vgs, 0.6), unit_current, 1e-6)
    assert within(table.noise_ratio(UNIT, UNIT, table.gm_id(UNIT, UNIT, vgs, 0.6), 1, 0.6), plan, 0.15)


def test_white_noise_in_weak_inversion_is_shot_noise(slice_set):
    """2qI for an NMOS in weak inversion; 10 % still catches a factor of 2."""
    table = slice_set.table(NMOS, "tt", 27)
    reached = np.isfinite(table.noise_data["gm_id"][0, 1, 0])
    top = int(np.flatnonzero(reached)[-1])
    white, current = table.noise_data["s_white"][0, 1, 0, top], table.noise_data["id"][0, 1, 0, top]
    assert within(white / (2 * CHARGE * current), 1.0, 0.10)


# ---------------------------------------------------------------- study widths
def test_a_width_without_a_design_is_refused(capsys):
    from arlen_sizer import cli
    assert cli.main(["tables", "--width", "1 um"]) == 2
    assert "give --design too" in capsys.readouterr().err


def test_a_garbled_width_is_refused(capsys, tmp_path):
    from arlen_sizer import cli
    assert cli.main(["tables", "--design", "designs/lowgm_ota.toml", "--width", "wide", "--out", str(tmp_path)]) == 2
    assert "--width" in capsys.readouterr().err
