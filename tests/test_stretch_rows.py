# ----------------------------------------------------------------------------
# test_stretch_rows.py
# Every stretch row either pending or met
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT          = Path(__file__).resolve().parents[1]
SPECIFICATION = (ROOT / "signoff" / "lowgm_ota.limits.toml", ROOT / "signoff" / "lowgm_ota.toml")
PENDING       = ROOT / "signoff" / "pending"
DATASHEET     = ROOT / "doc" / "ota.rst"
MET_TABLE     = ".. list-table:: Met stretch rows"
TABLE_ROW     = re.compile(r"^\s*\* - ``([^`]+)``\s*$")


# ---------------------------------------------------------------- readers
def stretch_rows(paths):
    names = set()
    for path in paths:
        specification = tomllib.loads(Path(path).read_text())
        for row in specification.get("spec", []):
            if row.get("stretch") is True:
                if not isinstance(row.get("name"), str):
                    raise ValueError(f"{path}: a stretch row has no name")
                names.add(row["name"])
    return names


def pending_stretch(text):
    """{row: reason} of the stretch: rows of a pending list; a row without its reason is refused."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if key.startswith("stretch:"):
            if len(reason.split()) < 3:
                raise ValueError(f"pending row {key} has no reason of three words or more")
            found[key.removeprefix("stretch:")] = reason.strip()
    return found


def met_stretch(text):
    """The rows of the datasheet's table of met stretch rows."""
    if MET_TABLE not in text:
        raise ValueError(f"the datasheet has no table '{MET_TABLE}'")
    table = text.split(MET_TABLE, 1)[1]
    names = []
    for line in table.splitlines()[1:]:
        if line.strip() and not line.startswith(" "):
            break
        match = TABLE_ROW.match(line)
        if match:
            names.append(match.group(1))
    if not names:
        raise ValueError("the table of met stretch rows holds no row")
    return set(names)


def unaccounted(rows, pending, met):
    """(rows in neither list, rows in both, pending rows that name no stretch row), each sorted."""
    return (sorted(rows - set(pending) - met), sorted(rows & set(pending) & met),
            sorted((set(pending) | met) - rows))


# ---------------------------------------------------------------- the project's lists
def test_every_stretch_row_is_pending_or_met():
    rows = stretch_rows(SPECIFICATION)
    assert {"offset_sigma", "area_compact", "gm_yield_1v0", "mirror_ratio_900_corners"} <= rows
    missing, both, stale = unaccounted(rows, pending_stretch(PENDING.read_text()),
                                       met_stretch(DATASHEET.read_text()))
    assert missing == [], f"stretch rows neither in signoff/pending nor in the met table: {missing}"
    assert both == [], f"stretch rows both pending and met: {both}"
    assert stale == [], f"rows that are no stretch row of the specification: {stale}"


# ---------------------------------------------------------------- the check itself
SPEC = '''
[[spec]]
name = "plain"
figure = "gm.gm_ps"

[[spec]]
name = "wide"
figure = "gm.gm_ps"
stretch = true

[[spec]]
name = "small"
figure = "lowgm_ota.area_um2"
stretch = true
'''
DOC = '''
.. list-table:: Met stretch rows
   :header-rows: 1

   * - Row
     - Figure
   * - ``wide``
     - 3.6 pS

4 Planted faults
================

   * - ``small``
'''


def test_a_stretch_row_in_neither_list_is_found(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC)
    rows = stretch_rows([path])
    assert rows == {"wide", "small"}
    assert unaccounted(rows, {}, met_stretch(DOC)) == (["small"], [], [])


def test_a_stretch_row_pending_or_met_is_accounted_for(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC)
    pending = pending_stretch("stretch:small                missed, 1200 um2 against 1000 um2\n")
    assert unaccounted(stretch_rows([path]), pending, met_stretch(DOC)) == ([], [], [])


@pytest.mark.parametrize("pending, met, expected", [
    ({"wide": "missed by far"}, {"wide", "small"}, ([], ["wide"], [])),
    ({"small": "missed by far", "plain": "missed by far"}, {"wide"}, ([], [], ["plain"])),
    ({}, {"wide", "small", "gone"}, ([], [], ["gone"])),
])
def test_rows_both_pending_and_met_or_not_stretch_rows_are_found(pending, met, expected):
    assert unaccounted({"wide", "small"}, pending, met) == expected


def test_a_stretch_row_without_its_reason_is_refused():
    with pytest.raises(ValueError, match="stretch:wide has no reason"):
        pending_stretch("stretch:wide  missed\n")


def test_comments_and_other_rows_of_the_pending_list_are_passed_over():
    text = "# stretch:wide  is a note\nunbuilt:optimiser   not written yet\nstretch:small  missed, 1200 um2 here\n"
    assert pending_stretch(text) == {"small": "missed, 1200 um2 here"}


def test_a_missing_specification_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        stretch_rows([tmp_path / "absent.toml"])


def test_a_garbled_specification_file_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.replace('stretch = true\n\n[[spec]]\nname = "small"', 'stretch = true\n[[spec]\nname = "small"'))
    with pytest.raises(tomllib.TOMLDecodeError):
        stretch_rows([path])


def test_a_stretch_row_without_a_name_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[[spec]]\nfigure = "gm.gm_ps"\nstretch = true\n')
    with pytest.raises(ValueError, match="a stretch row has no name"):
        stretch_rows([path])


@pytest.mark.parametrize("text, message", [
    ("3 Results\n=========\n", "has no table"),
    (".. list-table:: Met stretch rows\n   :header-rows: 1\n\n   * - Row\n\n4 Faults\n", "holds no row"),
])
def test_a_datasheet_without_its_table_or_rows_fails(text, message):
    with pytest.raises(ValueError, match=message):
        met_stretch(text)
