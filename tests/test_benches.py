# ----------------------------------------------------------------------------
# test_benches.py
# Composed sign-off decks and the generated nominal
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from arlen_sizer import benches, cli, kit, ngspice
from arlen_sizer.ngspice import SimulationError

ROOT    = Path(__file__).resolve().parents[1]
GM      = ROOT / benches.GM_BENCH
NETLIST = ROOT / benches.OTA


def copy_root(tmp_path):
    """A root of its own with the benches and the OTA netlist."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "benches", root / "benches")
    (root / "views" / "spice").mkdir(parents=True)
    shutil.copy(NETLIST, root / benches.OTA)
    return root


# ---------------------------------------------------------------- compose
def test_compose_reads_in_every_root_include():
    deck = benches.compose(GM, [NETLIST], ROOT)
    assert "$ROOT" not in deck
    assert ".csparam gm_nominal" in deck
    assert ".nodeset v(out)" in deck
    assert deck.splitlines()[0] == GM.read_text().splitlines()[0]


def test_compose_takes_an_override_in_place_of_the_file():
    deck = benches.compose(GM, [NETLIST], ROOT, overrides={benches.NOMINAL: ".csparam gm_nominal = 1"})
    assert ".csparam gm_nominal = 1" in deck.splitlines()
    assert (ROOT / benches.NOMINAL).read_text().splitlines()[-1] not in deck.splitlines()


def test_compose_gives_the_seed_and_the_mismatch_section():
    deck = benches.compose(GM, [NETLIST], ROOT, vdd=1.08, mismatch=True, seed=7)
    lines = deck.splitlines()
    assert ".option seed=7" in lines
    assert ".param vdd=1.08" in lines
    assert any(line.startswith(".lib ") and line.endswith(" mos_tt_mismatch") for line in lines)


def test_compose_without_a_seed_sets_none():
    deck = benches.compose(GM, [NETLIST], ROOT)
    assert not any(line.startswith(".option seed") for line in deck.splitlines())
    assert any(line.endswith(" mos_tt") for line in deck.splitlines())


@pytest.mark.parametrize("seed", [0, -1, 1.5, True])
def test_compose_refuses_a_seed_that_is_not_one_or_more(seed):
    with pytest.raises(SimulationError, match="not a whole number of 1 or more"):
        benches.compose(GM, [NETLIST], ROOT, mismatch=True, seed=seed)


def test_compose_names_a_missing_nominal_and_its_writer(tmp_path):
    root = copy_root(tmp_path)
    (root / benches.NOMINAL).unlink()
    with pytest.raises(SimulationError, match=r"nominal\.inc, included by .*gm\.sp, is missing; "
                                              r"arlen-sizer nominal \(make nominal\) writes it"):
        benches.compose(root / benches.GM_BENCH, [root / benches.OTA], root)


def test_compose_names_a_missing_file_that_no_command_writes(tmp_path):
    root = copy_root(tmp_path)
    bench = root / "benches" / "own.sp"
    bench.write_text("own bench\n.include $ROOT/benches/nowhere.inc\n.end\n")
    with pytest.raises(SimulationError, match="nowhere.inc, included by .*own.sp, is missing; no command writes it"):
        benches.compose(bench, [], root)


def test_compose_reads_the_braced_root_and_nested_includes(tmp_path):
    root = copy_root(tmp_path)
    (root / "benches" / "outer.inc").write_text("* outer\n.include ${ROOT}/benches/inner.inc\n")
    (root / "benches" / "inner.inc").write_text(".param inner = 3\n")
    bench = root / "benches" / "own.sp"
    bench.write_text("own bench\n.include $ROOT/benches/outer.inc\n.end\n")
    assert ".param inner = 3" in benches.compose(bench, [], root).splitlines()


def test_compose_refuses_an_include_that_includes_itself(tmp_path):
    root = copy_root(tmp_path)
    (root / "benches" / "loop.inc").write_text(".include $ROOT/benches/loop.inc\n")
    bench = root / "benches" / "own.sp"
    bench.write_text("own bench\n.include $ROOT/benches/loop.inc\n.end\n")
    with pytest.raises(SimulationError, match="includes it again"):
        benches.compose(bench, [], root)


def test_compose_fails_on_a_missing_bench_or_netlist(tmp_path):
    with pytest.raises(SimulationError, match="bench .*none.sp is missing"):
        benches.compose(tmp_path / "none.sp", [NETLIST], ROOT)
    with pytest.raises(SimulationError, match="netlist .*none.spice is missing"):
        benches.compose(GM, [tmp_path / "none.spice"], ROOT)


# ---------------------------------------------------------------- nominal.inc
def test_nominal_reads_the_committed_file():
    assert 3 < benches.nominal_gm(ROOT / benches.NOMINAL) < 10


def test_a_missing_nominal_names_its_writer(tmp_path):
    with pytest.raises(SimulationError, match=r"nominal.inc is missing; arlen-sizer nominal \(make nominal\) writes it"):
        benches.nominal_gm(tmp_path / "nominal.inc")


@pytest.mark.parametrize("text, message", [
    ("* no line\n", "holds no .csparam gm_nominal lines"),
    (".csparam gm_nominal = 5.1\n.csparam gm_nominal = 5.2\n", "holds 2 .csparam gm_nominal lines"),
    (".csparam gm_nominal = 5.1x\n", "5.1x is not a number"),
    (".csparam gm_nominal = -5.1\n", "is not a positive gm"),
    (".csparam gm_nominal = nan\n", "is not a positive gm"),
])
def test_a_garbled_nominal_fails(tmp_path, text, message):
    path = tmp_path / "nominal.inc"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        benches.nominal_gm(path)


def test_the_committed_nominal_is_of_the_committed_netlist():
    assert benches.recorded_digest(ROOT / benches.NOMINAL) == kit.digest(NETLIST)
    assert benches.recorded_digest(ROOT / benches.NODESET) == kit.digest(NETLIST)
    assert benches.recorded_digest(ROOT / benches.SPLIT_SET) == kit.digest(NETLIST)


def test_a_nominal_of_another_netlist_is_refused(tmp_path):
    root = copy_root(tmp_path)
    with open(root / benches.OTA, "a") as handle:
        handle.write("* changed\n")
    with pytest.raises(SimulationError, match=r"was generated from another views/spice/lowgm_ota.spice"):
        benches.check_nominal(root)


def test_a_nominal_without_a_digest_is_refused(tmp_path):
    path = tmp_path / "nominal.inc"
    path.write_text(".csparam gm_nominal = 5.1\n")
    with pytest.raises(SimulationError, match="records no digest"):
        benches.recorded_digest(path)


# ---------------------------------------------------------------- node set
def test_node_set_lies_on_the_line_through_both_supplies():
    lines = benches.node_lines({"out": 0.6, "xdut.s1": 0.43}, {"out": 0.5, "xdut.s1": 0.34})
    assert lines.splitlines() == [".nodeset v(out) = {0.6 + 0.5 * (vdd - 1.2)}",
                                  ".nodeset v(xdut.s1) = {0.43 + 0.45 * (vdd - 1.2)}"]


def test_node_sets_of_other_nodes_are_refused_either_way():
    with pytest.raises(SimulationError, match="at 1.2 V holds the node xdut.s1, which the one at 1 V does not"):
        benches.node_lines({"out": 0.6, "xdut.s1": 0.43}, {"out": 0.5})
    with pytest.raises(SimulationError, match="at 1 V holds the node xdut.s1, which the one at 1.2 V does not"):
        benches.node_lines({"out": 0.6}, {"out": 0.5, "xdut.s1": 0.34})


# ---------------------------------------------------------------- node set of the split bench
OTA_CALLS   = {"xtail": (("ibias", "s1", "s2", "vss"), "tail_bias"),
               "xcascode": (("x1", "x2", "da1", "vcas", "vss"), "cascode_splitter"),
               "xoutput": (("mo2", "out", "ibias", "vdd", "vss"), "output_mirror")}
SPLIT_CALLS = {"xtail": (("ibias", "s1", "s2", "0"), "tail_bias"),
               "xcascode": (("x1", "x2", "da1", "vcas", "0"), "split_pair")}


def test_split_nodes_keep_the_shared_nets_and_the_nodes_of_the_same_cells():
    nodes = {"ibias": 0.29, "out": 0.6, "xdut.x1": 0.79, "xdut.mo2": 0.4, "xdut.xtail.m5_1_1": 0.04,
             "xdut.xcascode.m3_1_1": 0.5, "xdut.xoutput.m17_1_2": 0.3}
    found = benches.split_nodes(nodes, OTA_CALLS, SPLIT_CALLS)
    # xcascode is another cell in this split bench, and xoutput is not called there
    assert found == {"ibias": 0.29, "x1": 0.79, "xtail.m5_1_1": 0.04}


def test_two_nodes_on_one_split_node_are_refused():
    with pytest.raises(SimulationError, match="both fall on x1"):
        benches.split_nodes({"x1": 0.7, "xdut.x1": 0.79}, OTA_CALLS, SPLIT_CALLS)


def test_calls_are_read_with_their_nets_and_cell():
    lines = ["* title", "xtail  ibias s1 s2 0 tail_bias", "vdd vdd 0 1.2", "XPAIR INP INN S1 S2 X1 X2 X1 X2 0 split_pair"]
    assert benches.instances(lines, "deck") == {"xtail": (("ibias", "s1", "s2", "0"), "tail_bias"),
                                                "xpair": (("inp", "inn", "s1", "s2", "x1", "x2", "x1", "x2", "0"),
                                                          "split_pair")}


@pytest.mark.parametrize("lines, message", [
    (["xtail ibias s1", "+ s2 0 tail_bias"], "goes on over a \\+ line"),
    (["xtail tail_bias"], "without nets and a cell"),
])
def test_calls_that_cannot_be_read_are_refused(lines, message):
    with pytest.raises(SimulationError, match=message):
        benches.instances(lines, "deck")


@pytest.mark.parametrize("text, message", [
    (".subckt other a b\n.ends other\n", "holds 0 .subckt lowgm_ota"),
    (".subckt lowgm_ota a b\nxtail a b tail_bias\n", "has no .ends"),
])
def test_a_netlist_without_the_ota_is_refused(text, message):
    with pytest.raises(SimulationError, match=message):
        benches.subcircuit(text, "lowgm_ota", "netlist")


def test_split_node_set_lines_are_plain_values():
    # a braced value on a node that an extracted cell lacks is a syntax error in ngspice
    assert benches.fixed_lines({"x1": 0.79, "xtail.m5_1_1": 0.0385748}).splitlines() == [
        ".nodeset v(x1) = 0.79", ".nodeset v(xtail.m5_1_1) = 0.0385748"]
    assert "{" not in (ROOT / benches.SPLIT_SET).read_text()


def test_the_committed_split_node_set_names_only_nodes_of_the_split_bench():
    split = benches.instances((ROOT / benches.SPLIT).read_text().splitlines(), benches.SPLIT)
    nets = {net for wired, _ in split.values() for net in wired}
    names = [line.split("v(")[1].split(")")[0] for line in (ROOT / benches.SPLIT_SET).read_text().splitlines()
             if line.startswith(".nodeset")]
    inside = [name for name in names if "." in name]
    assert len(names) > 200 and len(inside) > 200
    assert all(name.split(".")[0] in split for name in inside)
    assert all(name in nets for name in names if "." not in name)


def test_nominal_command_without_the_netlist_fails_in_one_line(tmp_path, capsys):
    root = copy_root(tmp_path)
    (root / benches.OTA).unlink()
    assert cli.main(["nominal", "--root", str(root), "--build", str(tmp_path / "build")]) == 2
    assert "lowgm_ota.spice is missing" in capsys.readouterr().err


def test_nominal_command_without_the_split_bench_fails_before_any_run(tmp_path, capsys):
    root = copy_root(tmp_path)
    (root / benches.SPLIT).unlink()
    assert cli.main(["nominal", "--root", str(root), "--build", str(tmp_path / "build")]) == 2
    assert "split.sp is missing" in capsys.readouterr().err
    assert not (tmp_path / "build" / "nominal").exists()


# ---------------------------------------------------------------- fresh runs
@pytest.mark.ngspice
def test_a_fresh_typical_gm_is_the_committed_nominal(tmp_path):
    """gm_ps of the gm bench at tt, 27 C, VDD 1.2 V without mismatch, within 1 % of nominal.inc."""
    deck = benches.compose(GM, [NETLIST], ROOT, vdd=1.2)
    found = ngspice.parse_figures(ngspice.batch(deck, tmp_path / "run", "gm"), ["gm_ps", "gm_in_window"])
    assert found["gm_ps"] == pytest.approx(benches.nominal_gm(ROOT / benches.NOMINAL), rel=0.01)
    assert found["gm_in_window"] == 1
