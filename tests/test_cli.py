# ----------------------------------------------------------------------------
# test_cli.py
# Messages, exit codes and kept files of the command
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arlen_sizer import cli, compare, layout, model

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lowgm_ota.toml"
SLICE  = ROOT / "tests" / "cases" / "tables"


# ---------------------------------------------------------------- model
def test_a_figure_not_found_is_printed_with_its_reason_and_fails_the_command(monkeypatch, capsys):
    def reports(task, chosen, jobs):
        figures = [model.Figure("gm", "5.1 pS"), model.Figure("full scale", "", "M16 gate line: no solution")]
        return {corner.name: ([], figures) for corner in chosen}

    monkeypatch.setattr(cli, "corner_reports", reports)
    assert cli.main(["model", "--corner", "ff_cold", "--design", str(DESIGN), "--tables", str(SLICE)]) == 1
    out = capsys.readouterr().out
    assert "gm                         5.1 pS" in out
    assert "full scale                 not found: M16 gate line: no solution" in out
    assert out.rstrip().endswith("1 figures not found at 1 corners")


def test_every_corner_is_reported_in_the_order_of_the_specification(monkeypatch, capsys):
    monkeypatch.setattr(cli, "corner_reports",
                        lambda task, chosen, jobs: {c.name: ([], [model.Figure("gm", "5 pS")]) for c in chosen})
    assert cli.main(["model", "--corner", "all", "--design", str(DESIGN), "--tables", str(SLICE)]) == 0
    out = capsys.readouterr().out
    places = [out.index(f"at {corner.name}:") for corner in compare.corners()]
    assert places == sorted(places) and len(places) == 11


@pytest.mark.parametrize("command", ["model"])
def test_help_lists_the_corners(command, capsys):
    with pytest.raises(SystemExit):
        cli.main([command, "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert all(corner.name in text for corner in compare.corners())


def test_model_without_tables_names_the_target_that_builds_what_it_reads(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["model", "--design", str(DESIGN)]) == 2
    assert "no table manifest at build/compare-tables/manifest.json; run make compare-tables" in capsys.readouterr().err


def test_model_refuses_tables_of_another_grid_without_a_traceback(capsys):
    assert cli.main(["model", "--design", str(DESIGN), "--tables", str(SLICE)]) == 2
    err = capsys.readouterr().err
    assert "so it needs the design grid" in err and "Traceback" not in err


def test_a_pdk_that_names_another_kit_stops_the_run(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["model", "--design", str(DESIGN), "--tables", str(SLICE)]) == 2
    assert "PDK=nokit in the environment names another kit than ihp-sg13g2" in capsys.readouterr().err


def test_an_unknown_corner_lists_the_corners(capsys):
    assert cli.main(["model", "--corner", "nocorner", "--design", str(DESIGN), "--tables", str(SLICE)]) == 2
    assert "its corners are typical, tt_cold" in capsys.readouterr().err


def test_a_fault_of_the_tool_is_told_on_one_line(monkeypatch, capsys):
    def crash(task, chosen, jobs):
        raise ValueError("matmul: mismatch")

    monkeypatch.setattr(cli, "corner_reports", crash)
    assert cli.main(["model", "--design", str(DESIGN), "--tables", str(SLICE)]) == 3
    err = capsys.readouterr().err
    assert err.startswith("arlen-sizer: internal error at test_cli.py, line ") and "ValueError: matmul" in err
    assert len(err.strip().splitlines()) == 1


# ---------------------------------------------------------------- show
def test_show_says_which_blocks_its_totals_hold(capsys):
    assert cli.main(["show", "--design", str(DESIGN)]) == 0
    out = capsys.readouterr().out
    # 1004 before the supply bias: less MCB, plus its 9 PMOS and 30 NMOS units
    assert "units in the OTA         1042" in out
    assert "spmirror                     88     13.20       2" in out
    assert "degeneration_triode           2      0.50       0" in out
    assert "lowgm_ota                  1042    189.47" in out
    assert "so spmirror twice and degeneration_triode and cascode_pair and bias_diode not at all" in out


# ---------------------------------------------------------------- views
OLD = {"views/spice/spmirror.spice": "old netlist\n", "gds/spmirror.gds": "old layout\n",
       "views/lef/spmirror.lef": "old abstract\n", "floorplan/spmirror.json": "{}\n"}


def old_views(build):
    for name, text in OLD.items():
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text(text)


def kept(build):
    files = sorted(str(p.relative_to(build)) for p in build.rglob("*") if p.is_file() and "run" not in p.parts)
    return files == sorted(OLD) and all((build / name).read_text() == text for name, text in OLD.items())


def test_views_on_an_empty_kit_root_leave_the_old_views(monkeypatch, tmp_path, capsys):
    build = tmp_path / "build"
    old_views(build)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert cli.main(["views", "--design", str(DESIGN), "--build", str(build)]) == 2
    assert "kit ihp-sg13g2 not found under PDK_ROOT" in capsys.readouterr().err
    assert kept(build)


def test_a_cell_whose_drawing_fails_keeps_its_old_views(monkeypatch, tmp_path, capsys):
    build = tmp_path / "build"
    old_views(build)

    def fails(plan_path, gds, workdir):
        gds.write_text("half a layout\n")
        raise layout.LayoutError("klayout exited with 1")

    monkeypatch.setattr(layout, "draw", fails)
    assert cli.main(["views", "--design", str(DESIGN), "--build", str(build), "--cell", "spmirror"]) == 2
    assert "klayout exited with 1" in capsys.readouterr().err
    assert kept(build)


def test_a_view_left_unwritten_keeps_every_old_view_of_its_cell(monkeypatch, tmp_path, capsys):
    build = tmp_path / "build"
    old_views(build)
    # a drawer and a LEF writer that end without error and without their files
    monkeypatch.setattr(layout, "draw", lambda plan_path, gds, workdir: None)
    monkeypatch.setattr(layout, "write_lef", lambda gds, cell, pins, lef: None)
    assert cli.main(["views", "--design", str(DESIGN), "--build", str(build), "--cell", "spmirror"]) == 2
    assert "spmirror.partial.gds was not written" in capsys.readouterr().err
    assert kept(build)
