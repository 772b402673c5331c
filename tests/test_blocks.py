# ----------------------------------------------------------------------------
# test_blocks.py
# Block netlists, floorplans and their agreement
# ----------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from arlen_sizer import design
from arlen_sizer.blocks import floorplan as fp
from arlen_sizer.blocks.bias import BiasDiode
from arlen_sizer.blocks.cascode import FORMS, Cascode
from arlen_sizer.blocks.degeneration import Degeneration
from arlen_sizer.blocks.ota import LowGmOta
from arlen_sizer.blocks.output import OutputMirror
from arlen_sizer.blocks.pair import DumpDiodes, SplitPair
from arlen_sizer.blocks.tail import TailBias
from arlen_sizer.devices import Device, DesignError

ROOT = Path(__file__).resolve().parents[1]
POINT = design.load(ROOT / "designs" / "lowgm_ota.toml")
NMOS = Device("sg13_lv_nmos", 0.5e-6, 0.5e-6)
LONG = Device("sg13_lv_nmos", 0.15e-6, 4e-6)
PMOS = Device("sg13_lv_pmos", 0.15e-6, 4e-6)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            name = words[1]
            found[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            found[name].append(words)
    return found


# ---------------------------------------------------------------- instance counts
EXPECTED = {
    "spmirror":              12 + 1 + 75,
    "tail_bias":             2 * (25 + 3 + 3),
    "split_pair":            2 * 61,
    "dump_diodes":           2 * 8,
    "degeneration_resistor": 19,
    "degeneration_triode":   2,
    "cascode_pair":          2 * 61,
    "cascode_splitter":      2 * 61,
    "bias_diode":            1,
    "bias_dump_replica":     1 + 8,
    "bias_cascode_replica":  24 + 3 * 2,
    "output_mirror":         240 + 240 + 1 + 4 + 1,
}


@pytest.mark.parametrize("cell", POINT.drawn(), ids=lambda c: c.name)
def test_every_writer_gives_one_instance_per_unit(cell):
    rows = instances(cell.spice())
    assert len(rows) == EXPECTED[cell.name] == cell.unit_count
    assert len({row[0] for row in rows}) == len(rows)


def test_ota_instantiates_every_block_once_and_the_mirror_twice():
    found = subcircuits(POINT.ota.spice())
    top = Counter(row[-1] for row in found["lowgm_ota"])
    assert top == Counter({"tail_bias": 1, "split_pair": 1, "degeneration_resistor": 1, "cascode_splitter": 1,
                           "dump_diodes": 1, "spmirror": 2, "output_mirror": 1,
                           "bias_dump_replica": 1, "bias_cascode_replica": 1})
    for name, count in EXPECTED.items():
        if name not in ("degeneration_triode", "cascode_pair", "bias_diode"):
            assert len(found[name]) == count


def test_gmc_cell_closes_the_loop_on_a_cmim():
    found = subcircuits(POINT.gmc.spice())
    ota, capacitor = found["gmc_cell"]
    assert ota[1:8] == ["VDD", "VSS", "INP", "OUT", "OUT", "IBIAS", "SEL300"]
    assert capacitor[1:4] == ["OUT", "VSS", "cap_cmim"]
    assert POINT.gmc.capacitance == pytest.approx(2.0e-12, rel=0.01, abs=0)


@pytest.mark.parametrize("cell", [*POINT.drawn(), *POINT.schematic_only()], ids=lambda c: c.name)
def test_no_subcircuit_instance_carries_a_multiplier(cell):
    for row in instances(cell.spice()):
        assert not any(word.lower().startswith("m=") for word in row), row


@pytest.mark.parametrize("cell", [*POINT.drawn(), *POINT.schematic_only()], ids=lambda c: c.name)
def test_committed_netlist_matches_the_design(cell):
    assert (ROOT / "views" / "spice" / f"{cell.name}.spice").read_text() == cell.spice()


# ---------------------------------------------------------------- floorplan against netlist
def plan_devices(plan):
    """(gate, drain and source) of every unit in the floorplan that is not a shorted dummy."""
    # the mirror's array form names one unit and the well for the whole cell
    bulk = plan.get("bulk", plan.get("well"))
    found = Counter()
    for row in plan["rows"]:
        if "tie" in row:
            continue
        size = plan["unit"] if "unit" in plan else row
        for segment in row["segments"]:
            for k, gate in enumerate(segment["gates"]):
                ends = (segment["diffusions"][k], segment["diffusions"][k + 1])
                if {gate, *ends} == {bulk} or {gate, *ends} == {plan["substrate"]}:
                    continue
                found[(gate, frozenset(ends), size["w"], size["l"])] += 1
    return found


def netlist_devices(text):
    found = Counter()
    for row in instances(text):
        drain, gate, source = row[1:4]
        found[(gate, frozenset((drain, source)), row[6].split("=")[1], row[7].split("=")[1])] += 1
    return found


@pytest.mark.parametrize("cell", POINT.drawn(), ids=lambda c: c.name)
def test_floorplan_draws_the_netlist(cell):
    assert plan_devices(cell.floorplan()) == netlist_devices(cell.spice())


ROW_DRAWN = [cell for cell in POINT.drawn() if cell.name != "spmirror"]


# the mirror's own dummies are held by tests/test_spmirror.py
@pytest.mark.parametrize("cell", ROW_DRAWN, ids=lambda c: c.name)
def test_every_row_ends_in_dummies(cell):
    plan = cell.floorplan()
    tie = plan["bulk"]
    rows = plan["rows"]
    for row in (rows[0], rows[-1]):
        assert all(set(s["gates"] + s["diffusions"]) == {tie} for s in row["segments"])
    for row in rows[1:-1]:
        if "tie" in row:
            continue
        for end in (row["segments"][0], row["segments"][-1]):
            assert set(end["gates"] + end["diffusions"]) == {tie}, row["name"]


def split_places(plan):
    places = {}
    for number, row in enumerate(plan["rows"]):
        for s_index, segment in enumerate(row["segments"]):
            for net in ("DA1", "DA2"):
                if net in segment["diffusions"]:
                    places[net] = (number, s_index, segment["diffusions"].index(net), len(segment["diffusions"]))
    return places


@pytest.mark.parametrize("cell", [POINT.ota.pair, *POINT.cascodes], ids=lambda c: c.name)
def test_split_units_sit_at_the_centre_of_one_row(cell):
    places = split_places(cell.floorplan())
    # DA1 ends the left side, DA2 starts the right one
    middle = len(cell.floorplan()["rows"][2]["segments"]) // 2
    assert places["DA1"][:2] == (2, middle - 1) and places["DA1"][2] == places["DA1"][3] - 1
    assert places["DA2"][:2] == (2, middle) and places["DA2"][2] == 0


@pytest.mark.parametrize("cell", POINT.cascodes, ids=lambda c: c.name)
def test_cascode_sides_swap_from_row_to_row(cell):
    # the side of a row's left half, read from the net of its outer head
    left = [row["segments"][1]["diffusions"][0][-1] for row in cell.floorplan()["rows"] if row["name"].startswith("cascode")]
    assert left == ["2", "1", "2", "1"]


# ---------------------------------------------------------------- cascode
PORTS = {
    "pair":     ["XA1", "XA2", "XB1", "XB2", "DA1", "DA2", "DB1", "DB2", "VCAS", "VSS"],
    "splitter": ["X1", "X2", "DA1", "DA2", "DB1", "DB2", "VCAS", "VSS"],
}


@pytest.mark.parametrize("form", FORMS)
def test_cascode_ports_follow_the_form(form):
    cascode = Cascode(form, NMOS)
    assert cascode.name == f"cascode_{form}"
    assert list(cascode.ports) == PORTS[form]
    assert cascode.spice().splitlines()[6].split()[2:] == PORTS[form]


@pytest.mark.parametrize("form, lines", [
    ("pair", ["XMC1A1 DA1 VCAS XA1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
              "XMC1B60 DB1 VCAS XB1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1"]),
    ("splitter", ["XMC1A1 DA1 VCAS X1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1",
                  "XMC1B60 DB1 VCAS X1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1"]),
])
def test_cascode_netlist_lines(form, lines):
    text = Cascode(form, NMOS).spice().splitlines()
    for line in lines:
        assert line in text
    assert not any(line.startswith("XMC1B61 ") for line in text)
    assert not any(line.startswith("XMCB") for line in text)


def test_bias_diode_is_a_stack_of_its_length():
    text = BiasDiode(LONG, length=3).spice().splitlines()
    assert [line.split()[:5] for line in text if line.startswith("XMCB")] == [
        ["XMCB_1_1", "mcb_1_1", "VCAS", "NB", "VSS"],
        ["XMCB_1_2", "mcb_1_2", "VCAS", "mcb_1_1", "VSS"],
        ["XMCB_1_3", "VCAS", "VCAS", "mcb_1_2", "VSS"],
    ]


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("split", [1, 3])
def test_cascode_of_other_sizes_still_draws_its_netlist(form, split):
    cascode = Cascode(form, NMOS, split=split)
    assert plan_devices(cascode.floorplan()) == netlist_devices(cascode.spice())
    assert not any(row["name"].startswith("bias") for row in cascode.floorplan()["rows"])


@pytest.mark.parametrize("length, per_row", [(1, 8), (12, 8), (12, 3)])
def test_bias_diode_of_other_lengths_still_draws_its_netlist(length, per_row):
    diode = BiasDiode(LONG, length=length, per_row=per_row)
    assert plan_devices(diode.floorplan()) == netlist_devices(diode.spice())


# on the diode bias, so VCAS is the IBIAS line as before the bias left the cascode
@pytest.mark.parametrize("form, wiring", [
    ("pair", ["Xtail NB S1 S2 VSS tail_bias",
              "Xpair INP INN S1 S2 XA1 XA2 XB1 XB2 VSS split_pair",
              "Xcascode XA1 XA2 XB1 XB2 DA1 DA2 DB1 DB2 IBIAS VSS cascode_pair",
              "Xbias IBIAS NB VSS bias_diode",
              "Xoutput MO2 OUT NB VDD VSS output_mirror"]),
    ("splitter", ["Xtail NB S1 S2 VSS tail_bias",
                  "Xpair INP INN S1 S2 X1 X2 X1 X2 VSS split_pair",
                  "Xcascode X1 X2 DA1 DA2 DB1 DB2 IBIAS VSS cascode_splitter",
                  "Xbias IBIAS NB VSS bias_diode",
                  "Xoutput MO2 OUT NB VDD VSS output_mirror"]),
])
def test_ota_wires_the_cascode_of_each_form(form, wiring):
    cascode = POINT.cascodes[FORMS.index(form)]
    ota = LowGmOta(**{**vars(POINT.ota), "cascode": cascode, "bias": POINT.biases[0]})
    instances = ota.instances()
    for line in wiring:
        assert line in instances
    assert ("cascode", form) in ota.summary()


@pytest.mark.parametrize("field, value", [("units", 60), ("units", 62), ("split", 2)])
def test_ota_refuses_a_cascode_unlike_its_pair(field, value):
    cascode = Cascode("splitter", NMOS, **{field: value})
    with pytest.raises(DesignError, match=f"cascode.{field} = {value} differs from pair.{field}"):
        LowGmOta(**{**vars(POINT.ota), "cascode": cascode})


def test_unknown_cascode_form_is_refused():
    with pytest.raises(DesignError, match="form = 'folded' is not a cascode form; allowed pair, splitter"):
        Cascode("folded", NMOS)


def test_cascode_split_beyond_a_segment_is_refused():
    Cascode("splitter", NMOS, units=61, split=15)
    with pytest.raises(DesignError, match="split = 16 is above units / 4 = 15"):
        Cascode("splitter", NMOS, units=61, split=16)


@pytest.mark.parametrize("block, field", [
    (lambda count: Cascode("pair", NMOS, split=count), "split"),
    (lambda count: BiasDiode(LONG, length=count), "length"),
], ids=["split", "bias_length"])
def test_cascode_of_no_units_is_refused(block, field):
    block(1)
    with pytest.raises(DesignError, match=f"{field} = 0 is below 1"):
        block(0)


# ---------------------------------------------------------------- dump diodes
def test_dump_diodes_are_eight_single_units_a_side():
    rows = instances(POINT.ota.dump.spice())
    assert [row[:5] for row in rows if row[0].startswith("XMD1")] == [
        [f"XMD1_{stack}_1", "DB1", "DB1", "VDD", "VDD"] for stack in range(1, 9)]


# ---------------------------------------------------------------- floorplan helpers
def test_parallel_heads_share_drains_of_the_same_net():
    assert fp.parallel_heads(["A", "B", "B", "B"], "S") == ["A", "S", "B", "S", "B"]
    assert fp.parallel_heads(["A", "A", "B", "B", "B"], "S") == ["S", "A", "S", "B", "S", "B"]


def test_parallel_heads_refuse_an_order_that_cant_share():
    with pytest.raises(DesignError, match="can't share heads"):
        fp.parallel_heads(["A", "B", "A", "B"], "S")


def test_fold_reverses_every_other_piece():
    pieces = fp.fold(["S", "a", "b", "c", "D"], "G", 2)
    assert [p["diffusions"] for p in pieces] == [["S", "a", "b"], ["D", "c", "b"]]


@pytest.mark.parametrize("counts", [{"A": 2, "B": 6}, {"A": 6, "B": 2}, {"A": 3, "B": 25, "C": 3}, {"A": 25, "B": 3, "C": 3}])
def test_every_group_is_centred_whichever_order_it_comes_in(counts):
    order = fp.centroid_order(counts)
    centre = (len(order) - 1) / 2
    for label, count in counts.items():
        places = [k for k, name in enumerate(order) if name == label]
        assert len(places) == count
        assert abs(sum(places) / count - centre) <= len(counts) / count + 1e-9
    smallest = min(counts, key=counts.get)
    assert order[len(order) // 2] == smallest or order[(len(order) - 1) // 2] == smallest


# ---------------------------------------------------------------- validation
def test_tail_ratio_above_one_is_refused_and_one_is_accepted():
    TailBias(LONG, bias_stacks=25, tail_stacks=25)
    with pytest.raises(DesignError, match="tail_stacks = 26 is above bias_stacks = 25"):
        TailBias(LONG, bias_stacks=25, tail_stacks=26)


def test_tail_rows_of_odd_stacks_are_refused():
    with pytest.raises(DesignError, match="stacks_per_row = 7 is odd"):
        TailBias(LONG, bias_stacks=25, tail_stacks=3, stacks_per_row=7)


def test_split_beyond_a_segment_is_refused():
    SplitPair(NMOS, units=61, split=15)
    with pytest.raises(DesignError, match="split = 16 is above units / 4 = 15"):
        SplitPair(NMOS, units=61, split=16)


@pytest.mark.parametrize("split", [1, 2, 3])
def test_split_pair_of_several_split_units_still_draws_its_netlist(split):
    pair = SplitPair(NMOS, units=61, split=split)
    assert plan_devices(pair.floorplan()) == netlist_devices(pair.spice())


def test_pair_of_too_few_units_is_refused():
    with pytest.raises(DesignError, match="units = 7 is below 8"):
        SplitPair(NMOS, units=7)


@pytest.mark.parametrize("block, field", [
    (lambda: TailBias(PMOS, 25, 3), "unit.model = 'sg13_lv_pmos' is not allowed"),
    (lambda: DumpDiodes(LONG), "unit.model = 'sg13_lv_nmos' is not allowed"),
    (lambda: Degeneration("resistor", PMOS, 19), "unit.model = 'sg13_lv_pmos' is not allowed"),
    (lambda: Cascode("splitter", PMOS), "unit.model = 'sg13_lv_pmos' is not allowed"),
    (lambda: BiasDiode(PMOS), "unit.model = 'sg13_lv_pmos' is not allowed"),
    (lambda: OutputMirror(LONG, 20, LONG, PMOS, 1, LONG, 1, 2, LONG, 1), "follower.model = 'sg13_lv_pmos' is not allowed"),
    (lambda: OutputMirror(LONG, 20, PMOS, LONG, 1, LONG, 1, 2, LONG, 1), "drain_end.model = 'sg13_lv_pmos' is not allowed"),
])
def test_block_of_the_wrong_device_is_refused(block, field):
    with pytest.raises(DesignError, match=field):
        block()


def test_unknown_degeneration_is_refused():
    with pytest.raises(DesignError, match="kind = 'bump' is not a degeneration; allowed resistor, triode"):
        Degeneration("bump", LONG, 4)


# length counts the drain end, so its stack needs one unit more
@pytest.mark.parametrize("field, least", [
    ("length",          2),
    ("follower_length", 1),
    ("sink_stacks",     1),
    ("sink_length",     1),
    ("lift_length",     1),
])
def test_output_mirror_stack_of_no_units_is_refused(field, least):
    values = dict(unit=LONG, length=20, drain_end=LONG, follower=NMOS, follower_length=1, sink=LONG, sink_stacks=4,
                  sink_length=1, lift=LONG, lift_length=1)
    values[field] = 0
    with pytest.raises(DesignError, match=f"{field} = 0 is below {least}"):
        OutputMirror(**values)
