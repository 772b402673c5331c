# ----------------------------------------------------------------------------
# conftest.py
# Shared settings of the test session
# ----------------------------------------------------------------------------

import pytest

from arlen_sizer import kit


# a shell whose PDK names another kit would stop every command under test
@pytest.fixture(autouse=True)
def one_kit(monkeypatch):
    monkeypatch.setenv("PDK", kit.KIT)
