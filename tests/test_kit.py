# ----------------------------------------------------------------------------
# test_kit.py
# Kit names, corner sections and run folders
# ----------------------------------------------------------------------------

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
