# ----------------------------------------------------------------------------
# conftest.py
# Shared settings of the test session
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from arlen_sizer import design, kit, tables

ROOT = Path(__file__).resolve().parents[1]


# a shell whose PDK names another kit would stop every command under test
@pytest.fixture(autouse=True)
def one_kit(monkeypatch):
    monkeypatch.setenv("PDK", kit.KIT)


# ---------------------------------------------------------------- design-grid tables
def design_tables(folder, process, temperature):
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    tables.generate(folder / "tables", folder / "runs", processes=(process,), temperatures=(temperature,),
                    grid=tables.design_grid(point), jobs=2, progress=lambda line: None)
    return tables.TableSet(folder / "tables")


@pytest.fixture(scope="session")
def typical_tables(tmp_path_factory):
    """The design grid at tt, 27 C only, built here since the compare set comes later in make check."""
    return design_tables(tmp_path_factory.mktemp("typical_tables"), "tt", 27)


@pytest.fixture(scope="session")
def hot_tables(tmp_path_factory):
    """The design grid at ff, 85 C only, the corner of ff_hot."""
    return design_tables(tmp_path_factory.mktemp("hot_tables"), "ff", 85)
