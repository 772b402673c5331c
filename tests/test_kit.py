# ----------------------------------------------------------------------------
# test_kit.py
# Kit names, corner sections and run folders
# ----------------------------------------------------------------------------

import multiprocessing

import pytest

from arlen_sizer import cli, kit


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.check_kit("nokit")


def test_command_refuses_unknown_kit(capsys, tmp_path):
    assert cli.main(["views", "--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_command_refuses_unknown_cell(capsys, tmp_path):
    assert cli.main(["views", "--cell", "nocell", "--build", str(tmp_path)]) == 2
    assert "cell nocell is not in designs/lowgm_ota.toml" in capsys.readouterr().err


@pytest.mark.parametrize("process, section", [("tt", "mos_tt"), ("ff", "mos_ff")])
def test_sections(process, section):
    assert kit.mos_section(process) == section
    assert kit.mos_section(process, mismatch=True) == section + "_mismatch"


def test_unknown_process_is_refused():
    with pytest.raises(kit.KitError, match="process 'xx'"):
        kit.mos_section("xx")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.spiceinit()


def test_run_folder_gets_the_spiceinit(tmp_path):
    folder = kit.prepare_run_folder(tmp_path / "run")
    assert "psp103.osdi" in (folder / ".spiceinit").read_text()


def test_a_pdk_variable_of_another_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="PDK=nokit in the environment names another kit"):
        kit.check_kit("ihp-sg13g2")


def test_a_pdk_variable_of_this_kit_or_none_is_taken(monkeypatch):
    kit.check_kit()
    monkeypatch.delenv("PDK")
    kit.check_kit()


def test_a_kit_without_its_klayout_folder_is_refused(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no python/, so no cell can be drawn"):
        kit.check_layout_kit()


# ---------------------------------------------------------------- run folders
def test_workers_claim_the_folders_in_turn(tmp_path):
    folders = kit.RunFolders(tmp_path / "run", 2)
    assert [folders.claim().name for _ in range(2)] == ["worker1", "worker2"]
    assert (tmp_path / "run" / "worker2" / ".spiceinit").is_file()


def test_a_worker_past_the_last_folder_fails_at_once(tmp_path):
    folders = kit.RunFolders(tmp_path / "run", 2)
    folders.claim()
    folders.claim()
    with pytest.raises(kit.KitError, match="all 2 run folders under .* are claimed by other workers"):
        folders.claim()


def test_clearing_frees_the_folders_of_an_earlier_pool(tmp_path):
    folders = kit.RunFolders(tmp_path / "run", 1)
    folders.claim()
    folders.clear()
    assert folders.claim().name == "worker1"


def test_a_pool_gives_its_worker_a_folder_and_clears_the_claims_after_a_failure(tmp_path):
    folders = kit.RunFolders(tmp_path / "run", 1)
    with pytest.raises(RuntimeError, match="stop"):
        with kit.worker_pool(folders, multiprocessing.get_context("fork")) as pool:
            assert pool.submit(kit.worker_run_folder).result().name == "worker1"
            assert (tmp_path / "run" / "worker1.claim").is_file()
            raise RuntimeError("stop")
    assert not list((tmp_path / "run").glob("*.claim"))
