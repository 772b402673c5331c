# ----------------------------------------------------------------------------
# test_bias.py
# Cascode bias forms and the mirrors' drain ends
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arlen_sizer import design
from arlen_sizer.blocks.bias import FORMS, CascodeReplica, DumpReplica
from arlen_sizer.blocks.ota import LowGmOta
from arlen_sizer.blocks.output import OutputMirror
from arlen_sizer.blocks.spmirror import SeriesParallelMirror
from arlen_sizer.devices import Device, DesignError
from test_blocks import netlist_devices, plan_devices

ROOT = Path(__file__).resolve().parents[1]
TEXT = (ROOT / "designs" / "lowgm_ota.toml").read_text()
POINT = design.load(ROOT / "designs" / "lowgm_ota.toml")
DIODE, SUPPLY, SOURCE = POINT.biases

NMOS = Device("sg13_lv_nmos", 0.5e-6, 0.5e-6)
LONG = Device("sg13_lv_nmos", 0.15e-6, 4e-6)
PMOS = Device("sg13_lv_pmos", 0.5e-6, 0.5e-6)


def lines(cell):
    return cell.spice().splitlines()


def subckt(cell):
    return next(line for line in lines(cell) if line.startswith(".subckt")).split()[2:]


# ---------------------------------------------------------------- netlists and ports
NETLISTS = [
    (DIODE, ["VCAS", "NB", "VSS"],
     ["XMCB_1_1 VCAS VCAS NB VSS sg13_lv_nmos w=0.15u l=4u ng=1"]),
    (SUPPLY.replica, ["DBR", "VCAS", "VDD", "VSS"],
     ["XMRD_1_1 DBR DBR VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1",
      "XMRP_1_1 mrp_1_1 DBR VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1",
      "XMRP_1_8 VCAS DBR mrp_1_7 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1"]),
    (SUPPLY.cascode, ["VCAS", "DBR", "NB", "VSS"],
     ["XMRC1 VCAS VCAS DBR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
      "XMRC24 VCAS VCAS DBR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
      "XMRS_1_1 mrs_1_1 NB VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1",
      "XMRS_3_2 DBR NB mrs_3_1 VSS sg13_lv_nmos w=0.15u l=4u ng=1"]),
    (SOURCE, ["VCAS", "NB", "INP", "INN", "VDD", "VSS"],
     ["XMPRP1 VDD INP SR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
      "XMPRN1 VDD INN SR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
      "XMPS_1_12 SR NB mps_1_11 VSS sg13_lv_nmos w=0.15u l=4u ng=1",
      "XMPQ_1_12 P NB mpq_1_11 VSS sg13_lv_nmos w=0.15u l=4u ng=1",
      "XMPD_1_1 P P VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1",
      "XMPU_1_16 VCAS P mpu_1_15 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1",
      "XMRC1 VCAS VCAS XS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
      "XMSH_1_1 XS XS SR VSS sg13_lv_nmos w=0.5u l=0.5u ng=1"]),
]


@pytest.mark.parametrize("cell, ports, expected", [pytest.param(*case, id=case[0].name) for case in NETLISTS])
def test_bias_cell_netlist_lines_and_ports(cell, ports, expected):
    assert list(cell.ports) == ports == subckt(cell)
    text = lines(cell)
    for line in expected:
        assert line in text


def test_supply_bias_is_two_cells_and_two_instances():
    assert SUPPLY.form == "supply"
    assert [cell.name for cell in SUPPLY.cells()] == ["bias_dump_replica", "bias_cascode_replica"]
    assert SUPPLY.instances("IBIAS") == ["Xbias_replica DBR VCAS VDD VSS bias_dump_replica",
                                         "Xbias_cascode VCAS DBR IBIAS VSS bias_cascode_replica"]


def test_source_bias_is_a_schematic_without_a_floorplan():
    assert not hasattr(SOURCE, "floorplan")
    assert SOURCE in POINT.schematic_only() and SOURCE not in POINT.drawn()


# ---------------------------------------------------------------- OTA wiring
WIRING = {
    "diode":  ["Xtail NB S1 S2 VSS tail_bias",
               "Xcascode X1 X2 DA1 DA2 DB1 DB2 IBIAS VSS cascode_splitter",
               "Xbias IBIAS NB VSS bias_diode",
               "Xoutput MO2 OUT NB VDD VSS output_mirror"],
    "supply": ["Xtail IBIAS S1 S2 VSS tail_bias",
               "Xcascode X1 X2 DA1 DA2 DB1 DB2 VCAS VSS cascode_splitter",
               "Xbias_replica DBR VCAS VDD VSS bias_dump_replica",
               "Xbias_cascode VCAS DBR IBIAS VSS bias_cascode_replica",
               "Xoutput MO2 OUT IBIAS VDD VSS output_mirror"],
    "source": ["Xtail IBIAS S1 S2 VSS tail_bias",
               "Xcascode X1 X2 DA1 DA2 DB1 DB2 VCAS VSS cascode_splitter",
               "Xbias VCAS IBIAS INP INN VDD VSS bias_source_replica",
               "Xoutput MO2 OUT IBIAS VDD VSS output_mirror"],
}


@pytest.mark.parametrize("form", FORMS)
def test_ota_wires_the_bias_of_each_form(form):
    ota = LowGmOta(**{**vars(POINT.ota), "bias": POINT.biases[FORMS.index(form)]})
    instances = ota.instances()
    for line in WIRING[form]:
        assert line in instances
    assert ("cascode bias", form) in ota.summary()

    # every instance fills its cell's ports, and every cell it names is in the netlist
    ports = {block.name: block.ports for block in ota.blocks()}
    for line in instances:
        words = line.split()
        assert len(words) - 2 == len(ports[words[-1]]), line
        assert f".subckt {words[-1]} " in ota.spice()


def test_ota_refuses_a_bias_of_another_kind():
    with pytest.raises(DesignError, match="bias = .* is not a BiasDiode or SupplyBias or SourceBias"):
        LowGmOta(**{**vars(POINT.ota), "bias": POINT.ota.tail})


# ---------------------------------------------------------------- supply replicas
VALUES = {
    DumpReplica:    dict(replica=PMOS, replica_stacks=1, replica_length=1, source=PMOS, source_length=8),
    CascodeReplica: dict(cascode=NMOS, cascode_units=24, sink=LONG, sink_stacks=3, sink_length=2),
}


def kind_name(value):
    return value.__name__ if isinstance(value, type) else str(value)


@pytest.mark.parametrize("kind, field", [
    *[(DumpReplica, field) for field in ("replica_stacks", "replica_length", "source_length", "per_row")],
    *[(CascodeReplica, field) for field in ("cascode_units", "sink_stacks", "sink_length", "per_row")],
], ids=kind_name)
def test_replica_of_no_units_is_refused_and_one_is_accepted(kind, field):
    cell = kind(**{**VALUES[kind], field: 1})
    assert plan_devices(cell.floorplan()) == netlist_devices(cell.spice())
    with pytest.raises(DesignError, match=f"{field} = 0 is below 1"):
        kind(**{**VALUES[kind], field: 0})


@pytest.mark.parametrize("kind, field", [
    (DumpReplica,    "replica"),
    (DumpReplica,    "source"),
    (CascodeReplica, "cascode"),
    (CascodeReplica, "sink"),
], ids=kind_name)
def test_replica_of_the_wrong_device_is_refused(kind, field):
    wrong = NMOS if VALUES[kind][field].is_pmos else PMOS
    with pytest.raises(DesignError, match=f"{field}.model = '{wrong.model}' is not allowed"):
        kind(**{**VALUES[kind], field: wrong})


# ---------------------------------------------------------------- design reader
def edited(tmp_path, old, new):
    assert TEXT.count(old) == 1, old
    path = tmp_path / "point.toml"
    path.write_text(TEXT.replace(old, new))
    return path


def line_of(text):
    return TEXT[:TEXT.index(text)].count("\n") + 1


@pytest.mark.parametrize("form", FORMS)
def test_each_bias_form_can_be_chosen(tmp_path, form):
    point = design.load(edited(tmp_path, 'bias         = "supply"', f'bias         = "{form}"'))
    assert point.ota.bias is point.biases[FORMS.index(form)]
    assert WIRING[form][2] in point.ota.spice()


def test_unknown_bias_form_is_refused_at_its_key(tmp_path):
    path = edited(tmp_path, 'bias         = "supply"', 'bias         = "folded"')
    message = (f"point.toml, line {line_of('bias         = ')}: design.bias = 'folded' is not a form "
               f"of the cascode bias; allowed diode, supply, source")
    with pytest.raises(DesignError, match=re.escape(message)):
        design.load(path)


SUPPLY_KEYS = [key for key in design.SECTIONS["bias.supply"] if key != "per_row"]


@pytest.mark.parametrize("key", SUPPLY_KEYS)
def test_a_key_left_out_of_the_supply_bias_is_told_at_its_section(tmp_path, key):
    start, end = TEXT.index("[bias.supply]"), TEXT.index("[bias.source]")
    kept = [line for line in TEXT[start:end].splitlines(keepends=True) if not re.match(rf"{key}\s*=", line)]
    path = tmp_path / "point.toml"
    path.write_text(TEXT[:start] + "".join(kept) + TEXT[end:])
    message = f"point.toml, line {line_of('[bias.supply]')}: bias.supply.{key} is missing"
    with pytest.raises(DesignError, match=re.escape(message)):
        design.load(path)


# ---------------------------------------------------------------- output mirror drain ends
def output_mirror(length, drain_end=LONG):
    return OutputMirror(LONG, length, drain_end, NMOS, 1, LONG, 4, 1, LONG, 1)


def test_output_mirror_stacks_end_in_their_drain_end_units():
    text = lines(POINT.ota.output)
    for line in ["XM16_1_239 E16 G m16_1_238 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1",
                 "XM17_1_239 E17 G m17_1_238 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1",
                 "XM16E_1_1 IN G E16 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1",
                 "XM17E_1_1 OUT G E17 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1"]:
        assert line in text
    assert not any(line.startswith(("XM16_1_240 ", "XM17_1_240 ")) for line in text)


def test_output_mirror_of_length_one_is_refused_and_two_is_accepted():
    mirror = output_mirror(2, drain_end=Device("sg13_lv_nmos", 0.3e-6, 4e-6))
    text = lines(mirror)
    assert "XM16_1_1 E16 G LIFT VSS sg13_lv_nmos w=0.15u l=4u ng=1" in text
    assert "XM16E_1_1 IN G E16 VSS sg13_lv_nmos w=0.3u l=4u ng=1" in text
    rows = [row for row in mirror.floorplan()["rows"] if row["name"] == "drain_end"]
    assert [(row["w"], row["l"]) for row in rows] == [("0.3u", "4u")]
    assert plan_devices(mirror.floorplan()) == netlist_devices(mirror.spice())
    with pytest.raises(DesignError, match="length = 1 is below 2"):
        output_mirror(1)


# ---------------------------------------------------------------- series-parallel mirror drain end
def test_mirror_stack_ends_on_its_drain_end_unit():
    rows = {line.split()[0]: line for line in lines(SeriesParallelMirror()) if line.startswith("X")}
    assert rows["XST74"] == "XST74 STE IN st73 VDD sg13_lv_pmos w=0.15u l=1u ng=1"
    assert rows["XSTE1"] == "XSTE1 OUT IN STE VDD sg13_lv_pmos w=0.15u l=1u ng=1"
    assert "XST75" not in rows
    assert [name for name, line in rows.items() if line.split()[1] == "OUT"] == ["XSTE1"]


def test_mirror_of_series_one_is_refused_and_two_is_accepted():
    mirror = SeriesParallelMirror(parallel=12, series=2, scale=24, stack_rows=1)
    assert plan_devices(mirror.floorplan()) == netlist_devices(mirror.spice())
    with pytest.raises(DesignError, match="series = 1 is below 2"):
        SeriesParallelMirror(parallel=12, series=1, scale=12, stack_rows=1)


def test_mirror_with_a_drain_end_of_another_size_has_a_netlist_but_no_floorplan():
    mirror = SeriesParallelMirror(drain_end=Device("sg13_lv_pmos", 0.3e-6, 1e-6))
    assert "XSTE1 OUT IN STE VDD sg13_lv_pmos w=0.3u l=1u ng=1" in lines(mirror)
    with pytest.raises(DesignError, match=re.escape("drain_end = 0.3u/1u differs from the unit 0.15u/1u")):
        mirror.floorplan()


def test_mirror_with_the_unit_as_drain_end_still_draws_its_floorplan():
    mirror = SeriesParallelMirror(drain_end=Device("sg13_lv_pmos", 0.15e-6, 1e-6))
    assert plan_devices(mirror.floorplan()) == netlist_devices(mirror.spice())
    assert mirror.floorplan() == SeriesParallelMirror().floorplan()


def test_mirror_of_an_nmos_drain_end_is_refused():
    with pytest.raises(DesignError, match="drain_end = .* is not an sg13_lv_pmos unit"):
        SeriesParallelMirror(drain_end=NMOS)


# ---------------------------------------------------------------- dummy rows
def test_each_dummy_row_spans_its_own_unit_rows():
    plan = SUPPLY.cascode.floorplan()
    rows = plan["rows"]
    bottom, top = rows[0], rows[-1]
    gates = {name: sum(len(s["gates"]) for s in row["segments"]) + len(row["segments"]) - 1
             for name, row in (("bottom", bottom), ("top", top))}
    # eight MRC units between two islands below, one sink stack of two units between two islands above
    assert (bottom["l"], gates["bottom"]) == ("0.5u", 8 + 2 + 2)
    assert (top["l"], gates["top"]) == ("4u", 2 + 2 + 2)
