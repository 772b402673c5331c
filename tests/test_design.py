# ----------------------------------------------------------------------------
# test_design.py
# Reading and validating design points
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arlen_sizer import design, units
from arlen_sizer.cli import main
from arlen_sizer.devices import DesignError

ROOT = Path(__file__).resolve().parents[1]
TEXT = (ROOT / "designs" / "lowgm_ota.toml").read_text()


def edited(tmp_path, old, new):
    assert old in TEXT, old
    path = tmp_path / "point.toml"
    path.write_text(TEXT.replace(old, new, 1))
    return path


# ---------------------------------------------------------------- the committed point
def test_committed_point_gives_the_plan_currents():
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    assert point.ota.tail.ratio == pytest.approx(0.12, rel=1e-12, abs=0)
    assert point.ota.side_current == pytest.approx(120e-9, rel=1e-12, abs=0)
    assert point.ota.split_current == pytest.approx(120e-9 / 61, rel=1e-12, abs=0)
    assert point.ota.output_current == pytest.approx(120e-9 / 61 / 900, rel=1e-12, abs=0)
    assert point.ota.degeneration.kind == "resistor"
    assert [c.kind for c in point.candidates] == ["resistor", "triode"]


def test_committed_point_names_its_generator():
    assert "hand-sized" in design.load(ROOT / "designs" / "lowgm_ota.toml").generator


def test_committed_point_reads_both_cascodes():
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    assert [c.form for c in point.cascodes] == ["pair", "splitter"]
    assert point.ota.cascode is point.cascodes[1]
    for cascode in point.cascodes:
        assert (cascode.unit.w, cascode.unit.l) == pytest.approx((0.5e-6, 0.5e-6), rel=1e-12, abs=0)
        assert (cascode.units, cascode.split) == (61, 1)
    assert [cell.name for cell in point.drawn()].count("cascode_pair") == 1
    assert [cell.name for cell in point.drawn()].count("cascode_splitter") == 1
    assert (point.ota.dump.stacks, point.ota.dump.length) == (8, 1)


def test_committed_point_reads_every_bias_form():
    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    diode, supply, source = point.biases
    assert [b.form for b in point.biases] == ["diode", "supply", "source"]
    assert point.ota.bias is supply
    assert (diode.unit.w, diode.unit.l) == pytest.approx((0.15e-6, 4e-6), rel=1e-12, abs=0)
    assert diode.length == 1
    assert (supply.replica.source_length, supply.cascode.cascode_units, supply.cascode.sink_stacks) == (8, 24, 3)
    assert (source.sink_length, source.mirror_length) == (12, 16)
    drawn = [cell.name for cell in point.drawn()]
    for name in ("bias_diode", "bias_dump_replica", "bias_cascode_replica"):
        assert drawn.count(name) == 1
    assert "bias_source_replica" not in drawn
    assert [cell.name for cell in point.schematic_only()] == ["lowgm_ota", "gmc_cell", "bias_source_replica"]


def test_the_pair_cascode_can_be_chosen(tmp_path):
    point = design.load(edited(tmp_path, 'cascode      = "splitter"', 'cascode      = "pair"'))
    assert point.ota.cascode.form == "pair"
    assert "Xcascode XA1 XA2 XB1 XB2 DA1 DA2 DB1 DB2 VCAS VSS cascode_pair" in point.ota.spice()


def test_cascode_takes_units_and_split_from_the_pair(tmp_path):
    point = design.load(edited(tmp_path, "units = 61\nsplit = 1", "units = 64\nsplit = 2"))
    assert [(c.units, c.split) for c in point.cascodes] == [(64, 2), (64, 2)]


def test_the_triode_candidate_can_be_chosen(tmp_path):
    point = design.load(edited(tmp_path, 'degeneration = "resistor"', 'degeneration = "triode"'))
    assert point.ota.degeneration.kind == "triode"
    assert "Xdegeneration S1 S2 INP INN VSS degeneration_triode" in point.ota.spice()


# ---------------------------------------------------------------- limits
@pytest.mark.parametrize("value", ['"1 uA"', '"10 uA"', '"1000 nA"'])
def test_bias_at_its_limits_is_accepted(tmp_path, value):
    design.load(edited(tmp_path, 'ibias = "1 uA"', f"ibias = {value}"))


@pytest.mark.parametrize("value, message", [
    ('"0.999 uA"', r"ibias = 999 nA is below 1 µA; allowed 1 µA to 10 µA"),
    ('"10.01 uA"', r"ibias = 10.01 µA is above 10 µA; allowed 1 µA to 10 µA"),
])
def test_bias_just_past_a_limit_is_refused(tmp_path, value, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        design.load(edited(tmp_path, 'ibias = "1 uA"', f"ibias = {value}"))


def test_capacitor_side_below_the_pcell_minimum_is_refused(tmp_path):
    path = edited(tmp_path, 'capacitor_w = "36.5 um"', 'capacitor_w = "1.135 um"')
    with pytest.raises(DesignError, match=re.escape("capacitor_w = 1.135 µm is below 1.14 µm")):
        design.load(path)


def test_capacitor_just_inside_one_pcell_is_accepted(tmp_path):
    point = design.load(edited(tmp_path, 'capacitor_l = "36.5 um"', 'capacitor_l = "146.1 um"'))
    assert point.gmc.capacitance == pytest.approx(7.9990e-12, rel=1e-4, abs=0)


def test_capacitor_above_one_pcell_is_refused(tmp_path):
    path = edited(tmp_path, 'capacitor_l = "36.5 um"', 'capacitor_l = "146.2 um"')
    with pytest.raises(DesignError, match=re.escape("is above 8 pF, the most that one cap_cmim PCell draws")):
        design.load(path)


def test_unit_length_just_past_the_model_is_refused(tmp_path):
    path = edited(tmp_path, 'unit    = {w = "0.15 um", l = "10 um"}', 'unit    = {w = "0.15 um", l = "10.005 um"}')
    with pytest.raises(DesignError, match=re.escape("degeneration.resistor.unit.l = 10.005u is outside the model range 0.13u to 10u")):
        design.load(path)


# ---------------------------------------------------------------- garbled or missing input
def test_missing_design_is_refused(tmp_path):
    with pytest.raises(DesignError, match="is missing"):
        design.load(tmp_path / "none.toml")


def test_garbled_design_is_refused(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(TEXT[: len(TEXT) // 2] + "\n[pair\n")
    with pytest.raises(DesignError, match="is not TOML"):
        design.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("[gmc]", "[gm_c]", "unknown section [gm_c]"),
    ("[degeneration.triode]", "[degeneration.bump]", "unknown section [degeneration.bump]"),
    ("[cascode.pair]", "[cascode.folded]", "unknown section [cascode.folded]; allowed pair, splitter"),
    ("[cascode.pair]", "[cascode_pair]", "unknown section [cascode_pair]"),
    ("[cascode.splitter]\n", "[cascode.splitter]\nunits = 61\n", "[cascode.splitter] has unknown key 'units'"),
    ('cascode      = "splitter"', 'cascode      = "folded"', "design.cascode = 'folded' is not a cascode form; allowed pair, splitter"),
    ('cascode      = "splitter"\n', "", "design.cascode is missing"),
    ("[cascode.pair]\n", "[cascode.pair]\nbias_length = 1\n", "[cascode.pair] has unknown key 'bias_length'"),
    ('[bias.diode]\nunit   = {w = "0.15 um", l = "4 um"}\nlength = 1\n', '[bias.diode]\nunit   = {w = "0.15 um", l = "4 um"}\n',
     "bias.diode.length is missing"),
    ('[bias.diode]\nunit   = {w = "0.15 um", l = "4 um"}', '[bias.diode]\nunit   = {w = "0.15 um", l = "4 um", model = "sg13_lv_pmos"}',
     "bias.diode.unit.model = 'sg13_lv_pmos' is not allowed here"),
    ("[bias.diode]", "[bias.folded]", "unknown section [bias.folded]; allowed diode, supply, source"),
    ("split = 1", "split = 1\nsplits = 2", "[pair] has unknown key 'splits'"),
    ("split = 1", "", "pair.split is missing"),
    ('ibias = "1 uA"', 'ibias = "1"', "ota.ibias = '1' has no unit"),
    ('ibias = "1 uA"', 'ibias = "1 V"', "ota.ibias = '1 V' is not in A"),
    ('ibias = "1 uA"', "ibias = 1e-6", "ota.ibias = 1e-06 has no unit"),
    ("units = 61", "units = 61.0", "pair.units = 61.0 is not a whole number"),
    ('degeneration = "resistor"', 'degeneration = "bump"', "design.degeneration = 'bump' is not a candidate"),
    ('unit  = {w = "0.5 um", l = "0.5 um"}', 'unit  = {w = "0.5 um"}', "pair.unit gives no l"),
    ('unit  = {w = "0.5 um", l = "0.5 um"}', 'unit  = {w = "0.5 um", l = "0.5 um", model = "sg13_lv_pmos"}',
     "pair.unit.model = 'sg13_lv_pmos' is not allowed here"),
    ('unit  = {w = "0.5 um", l = "0.5 um"}', 'unit  = {w = "0.5 um", l = "0.5 um", nf = 2}', "pair.unit has unknown key 'nf'"),
])
def test_bad_entry_is_refused_by_name(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        design.load(edited(tmp_path, old, new))


def truncated(tmp_path, before):
    """The committed point cut just ahead of a piece of its text, and the count of lines that remain."""
    path = tmp_path / "point.toml"
    text = TEXT[:TEXT.index(before)]
    path.write_text(text)
    return path, len(text.splitlines())


def test_a_file_cut_before_a_section_names_its_last_line(tmp_path):
    path, lines = truncated(tmp_path, "[mirror]")
    with pytest.raises(DesignError, match=re.escape(f"line {lines}, where the file ends: section [mirror] is missing")):
        design.load(path)


def test_a_file_cut_inside_a_string_names_its_last_line(tmp_path):
    path, lines = truncated(tmp_path, 'um"}')
    with pytest.raises(DesignError, match=re.escape(f"Unterminated string (at the end of the document, line {lines})")):
        design.load(path)


def test_a_key_left_out_is_told_at_its_section(tmp_path):
    path = edited(tmp_path, "split = 1\n", "")
    line = TEXT[:TEXT.index("[pair]")].count("\n") + 1
    with pytest.raises(DesignError, match=re.escape(f"point.toml, line {line}: pair.split is missing")):
        design.load(path)


def test_a_bad_value_is_told_at_its_own_line(tmp_path):
    path = edited(tmp_path, "units = 61", "units = 7")
    line = TEXT[:TEXT.index("units = 61")].count("\n") + 1
    with pytest.raises(DesignError, match=re.escape(f"point.toml, line {line}: [pair] units = 7 is below 8")):
        design.load(path)


def test_missing_pair_cascode_is_refused(tmp_path):
    start = TEXT.index("[cascode.pair]")
    path = tmp_path / "point.toml"
    path.write_text(TEXT[:start] + TEXT[TEXT.index("[cascode.splitter]"):])
    with pytest.raises(DesignError, match=re.escape("section [cascode.pair] is missing")):
        design.load(path)


def test_split_past_a_quarter_is_refused(tmp_path):
    path = edited(tmp_path, "units = 61\nsplit = 1", "units = 61\nsplit = 16")
    with pytest.raises(DesignError, match=re.escape("[pair] split = 16 is above units / 4 = 15")):
        design.load(path)


def test_command_reports_a_bad_design_and_exits_2(tmp_path, capsys):
    path = edited(tmp_path, "units = 61", "units = 7")
    assert main(["show", "--design", str(path)]) == 2
    assert "[pair] units = 7 is below 8; allowed 8 or more" in capsys.readouterr().err


# ---------------------------------------------------------------- quantities
@pytest.mark.parametrize("text, unit, value", [
    ("0.5 um", "m", 5e-7), ("500 nm", "m", 5e-7), ("16.4 nA", "A", 16.4e-9), ("2 pF", "F", 2e-12), ("30 nS", "S", 30e-9),
])
def test_quantities_parse_to_si(text, unit, value):
    assert units.parse("x", text, unit) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("value, unit, text", [(1.64e-8, "A", "16.4 nA"), (5e-7, "m", "500 nm"), (2e-12, "F", "2 pF")])
def test_quantities_print_with_a_prefix(value, unit, text):
    assert units.show(value, unit) == text


@pytest.mark.parametrize("text, message", [("abc", "is not a quantity"), ("nan um", "is not finite"), ("", "is not a quantity"),
                                           (True, "is not a quantity"), ("1 um um", "is not in m")])
def test_garbled_quantity_is_refused(text, message):
    with pytest.raises(DesignError, match=message):
        units.parse("x", text, "m")
