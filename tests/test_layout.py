# ----------------------------------------------------------------------------
# test_layout.py
# Row drawing and LEF writer
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from arlen_sizer import design, kit
from arlen_sizer.layout import SCRIPTS, LayoutError, draw, write_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL1_LABEL, METAL2_LABEL = (8, 25), (10, 25)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3"}
LABEL = 25


# ---------------------------------------------------------------- helpers
def small_plan(pins):
    dummy = {"w": "0.15u", "l": "1u", "segments": [{"gates": ["VDD"] * 3, "diffusions": ["VDD"] * 4}]}
    signal = {"w": "0.15u", "l": "1u", "segments": [{"gates": ["IN", "IN"], "diffusions": ["IN", "VDD", "IN"]}]}
    return {
        "cell": "small",
        "model": "sg13_lv_pmos",
        "bulk": "VDD",
        "substrate": "VSS",
        "pins": pins,
        "rows": [dict(dummy, name="dummy_bottom"), dict(signal, name="pair"), dict(dummy, name="dummy_top")],
    }


def run_drawer(plan_path, gds, home):
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), KLAYOUT_HOME=str(home))
    command = ["klayout", "-zz", "-r", str(SCRIPTS["rows"]), "-rd", f"plan={plan_path}", "-rd", f"gds={gds}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)


def write_gds(path, shapes, texts, cell="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    for (layer, datatype), name, x, y in texts:
        top.shapes(layout.layer(layer, datatype)).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return path


def block_gds(path):
    """Pin A on Metal1 and Metal2 through a via, pin B on Metal1, one unlabelled Metal1 bar."""
    shapes = [
        (METAL1, (0, 0, 1000, 400)),
        (VIA1,   (400, 100, 590, 290)),
        (METAL2, (300, 0, 3000, 400)),
        (METAL1, (0, 1000, 1000, 1400)),
        (METAL1, (0, 2000, 2000, 2300)),
    ]
    texts = [(METAL2_LABEL, "A", 2800, 200), (METAL1_LABEL, "B", 500, 1200)]
    return write_gds(path, shapes, texts)


def section(text, start, end):
    return text.split(start, 1)[1].split(end, 1)[0]


# ---------------------------------------------------------------- drawing inputs
def test_draw_refuses_a_missing_plan(tmp_path):
    with pytest.raises(LayoutError, match="is missing"):
        draw(tmp_path / "absent.json", tmp_path / "out.gds", tmp_path / "run")


def test_draw_refuses_a_garbled_plan(tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text('{"cell": "small", "rows": [')
    with pytest.raises(LayoutError, match="is not JSON"):
        draw(plan, tmp_path / "out.gds", tmp_path / "run")


def test_draw_refuses_a_plan_that_is_no_object(tmp_path):
    path = tmp_path / "plan.json"
    path.write_text("[1, 2]")
    with pytest.raises(LayoutError, match="is not a JSON object"):
        draw(path, tmp_path / "out.gds", tmp_path / "run")


def test_draw_without_klayout_fails(tmp_path, monkeypatch):
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(small_plan(["IN", "VDD", "VSS"])))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        draw(path, tmp_path / "out.gds", tmp_path / "run")


def test_draw_in_a_relative_folder_gives_klayout_absolute_home_and_temporary_folders(tmp_path, monkeypatch):
    # a relative TMPDIR makes the kit's PCells fall back to /tmp, where parallel draws remove each other's files
    monkeypatch.chdir(tmp_path)
    Path("plan.json").write_text(json.dumps(small_plan(["IN", "VDD", "VSS"])))
    seen = {}

    def run(command, cwd, env, **kwargs):
        seen.update(cwd=cwd, home=env["KLAYOUT_HOME"], temporary=env["TMPDIR"])
        Path(cwd, "..", "out.gds").resolve().write_bytes(b"")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(subprocess, "run", run)
    draw(Path("plan.json"), Path("out.gds"), Path("run"))
    for name in ("home", "temporary"):
        assert Path(seen[name]).is_absolute() and Path(seen[name]).is_dir()
        assert Path(seen[name]).parent == tmp_path / "run"


@pytest.mark.klayout
def test_draw_refuses_a_plan_without_rows(tmp_path):
    plan = small_plan(["IN", "VDD", "VSS"])
    del plan["rows"]
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(LayoutError, match="has no 'rows'"):
        draw(path, tmp_path / "out.gds", tmp_path / "run")
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.klayout
def test_segment_with_a_missing_diffusion_is_refused(tmp_path):
    plan = small_plan(["IN", "VDD", "VSS"])
    plan["rows"][1]["segments"][0]["diffusions"].pop()
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(LayoutError, match="2 gates needs 3 diffusions, not 2"):
        draw(path, tmp_path / "out.gds", tmp_path / "run")


# ---------------------------------------------------------------- lone pin
@pytest.mark.klayout
def test_port_without_devices_gets_a_lone_pin(tmp_path):
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(small_plan(["IN", "SPARE", "VDD", "VSS"])))
    gds = tmp_path / "small.gds"
    draw(path, gds, tmp_path / "run")
    assert "pin SPARE reaches no device" in (tmp_path / "run" / "draw.log").read_text()

    lef = tmp_path / "small.lef"
    write_lef(gds, "small", ["IN", "SPARE", "VDD", "VSS"], lef)
    spare = section(lef.read_text(), "PIN SPARE", "END SPARE")
    assert "LAYER Metal2 ;" in spare
    assert spare.count(" RECT ") == 1


# ---------------------------------------------------------------- refused plans
def plan_text(change):
    plan = small_plan(["IN", "VDD", "VSS"])
    change(plan)
    return json.dumps(plan)


def old_form(plan):
    plan["unit"] = {"model": plan.pop("model"), "w": "0.15u", "l": "1u"}
    plan["well"] = plan.pop("bulk")


def off_step_finger(plan):
    plan["rows"][1]["w"] = "0.155u"


def unknown_model(plan):
    plan["model"] = "sg13_hv_nmos"


def tie_in_pmos(plan):
    plan["rows"].insert(2, {"name": "tie", "tie": True})


def tie_not_true(plan):
    plan.update(model="sg13_lv_nmos", bulk="VSS")
    plan["rows"].insert(2, {"name": "tie", "tie": "yes"})


def tie_at_the_edge(plan):
    plan.update(model="sg13_lv_nmos", bulk="VSS")
    plan["rows"].insert(0, {"name": "tie", "tie": True})


def ties_side_by_side(plan):
    plan.update(model="sg13_lv_nmos", bulk="VSS")
    plan["rows"][2:2] = [{"name": "tie_low", "tie": True}, {"name": "tie_high", "tie": True}]


@pytest.mark.klayout
@pytest.mark.parametrize("text, message", [
    ('{"cell": "small", "rows": [', "is not JSON"),
    (plan_text(old_form), "is in the old array form"),
    (plan_text(off_step_finger), "row pair: w = 0.155u is under 0.3u and no multiple of 10 nm"),
    (plan_text(unknown_model), "model = 'sg13_hv_nmos' is not drawn"),
    (plan_text(tie_in_pmos), "row tie: tie rows are drawn in NMOS cells only"),
    (plan_text(tie_not_true), 'row tie: a tie row holds only a name and "tie": true'),
    (plan_text(tie_at_the_edge), "row tie: a tie row must lie between two rows of devices"),
    (plan_text(ties_side_by_side), "row tie_low: a tie row must lie between two rows of devices"),
], ids=["garbled", "old_form", "off_step_finger", "unknown_model", "tie_in_pmos", "tie_not_true", "tie_at_the_edge",
        "ties_side_by_side"])
def test_drawer_stops_on_a_bad_plan_with_exit_2(tmp_path, text, message):
    path = tmp_path / "plan.json"
    path.write_text(text)
    result = run_drawer(path, tmp_path / "out.gds", tmp_path / "home")
    assert result.returncode == 2, result.stderr
    assert f"draw_rows: " in result.stderr and message in result.stderr
    assert not (tmp_path / "out.gds").exists()


# ---------------------------------------------------------------- drawn cell
def labels_on_metal(gds, cell):
    """{label: lies on drawn metal of its layer} for the label texts of the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != LABEL:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0))).merged()
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            found[text.string] = not (spot & metal).is_empty()
    return found


@pytest.mark.klayout
def test_drawn_cell_has_every_unit_and_each_pin_on_metal(tmp_path):
    plan_path = CASES / "pmos_lengths.json"
    plan = json.loads(plan_path.read_text())
    gds = tmp_path / "pmos_lengths.gds"
    draw(plan_path, gds, tmp_path / "run")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(plan["cell"])
    gates = sum(len(segment["gates"]) for row in plan["rows"] for segment in row["segments"])
    units = [layout.cell(instance.cell_index).basic_name() for instance in top.each_inst()]
    assert units == ["pmos"] * gates == ["pmos"] * 6

    labels = labels_on_metal(gds, plan["cell"])
    assert sorted(labels) == sorted(plan["pins"])
    assert all(labels.values()), [pin for pin, good in labels.items() if not good]


@pytest.mark.klayout
@pytest.mark.parametrize("form", ["pair", "splitter"])
def test_cascode_is_drawn_with_every_unit_and_pin(tmp_path, form):
    cascode = next(c for c in design.load(ROOT / "designs" / "lowgm_ota.toml").cascodes if c.form == form)
    plan = cascode.floorplan()
    plan_path = tmp_path / "plan.json"
    plan_path.write_text(json.dumps(plan))
    gds = tmp_path / f"{cascode.name}.gds"
    draw(plan_path, gds, tmp_path / "run")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cascode.name)
    gates = sum(len(segment["gates"]) for row in plan["rows"] for segment in row["segments"])
    units = [layout.cell(instance.cell_index).basic_name() for instance in top.each_inst()]
    assert units == ["nmos"] * gates
    assert gates > cascode.unit_count

    labels = labels_on_metal(gds, cascode.name)
    assert sorted(labels) == sorted(cascode.ports)
    assert all(labels.values()), [pin for pin, good in labels.items() if not good]


# ---------------------------------------------------------------- substrate ties
def far_from_ties(gds, cell):
    """Parts of N+ Activ outside NWell beyond 20 um of a ptap, the ptap grown by octagons inside the round reach."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()

    activ, implant, well = region(1), region(14), region(31)
    ptap = (activ & implant) - well
    return ((activ - implant) - well) - ptap.sized(20000, 20000, 0), ptap


def output_mirror_plan(tmp_path, with_tie):
    plan = design.load(ROOT / "designs" / "lowgm_ota.toml").ota.output.floorplan()
    if not with_tie:
        plan["rows"] = [row for row in plan["rows"] if "tie" not in row]
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    return path, plan


@pytest.mark.klayout
def test_output_mirror_without_its_tie_row_is_refused(tmp_path):
    # without the tie the middle units lie 20.2 um from the ring, just past LU.b
    path, _ = output_mirror_plan(tmp_path, with_tie=False)
    result = run_drawer(path, tmp_path / "out.gds", tmp_path / "home")
    assert result.returncode == 2, result.stderr
    assert "6 parts of device Activ lie over 20 um from a substrate or well tie (LU.a, LU.b)" in result.stderr
    assert "(20.3, 20.3)" in result.stderr
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.klayout
def test_output_mirror_keeps_every_unit_within_reach_of_a_tie(tmp_path):
    path, plan = output_mirror_plan(tmp_path, with_tie=True)
    assert [row["name"] for row in plan["rows"]].index("tie") == 6
    gds = tmp_path / "output_mirror.gds"
    draw(path, gds, tmp_path / "run")
    far, ptap = far_from_ties(gds, "output_mirror")
    assert far.is_empty(), [str(polygon.bbox()) for polygon in far.each()]
    # the strip joins the ring, so the ties are one piece
    assert ptap.count() == 1


# ---------------------------------------------------------------- LEF writer
def test_lef_puts_each_pin_on_its_labelled_metal(tmp_path):
    lef = tmp_path / "block.lef"
    write_lef(block_gds(tmp_path / "block.gds"), "block", ["A", "B"], lef)
    text = lef.read_text()

    assert "SIZE 3.000 BY 2.300 ;" in text
    pin_a = section(text, "PIN A", "END A")
    assert pin_a.count(" RECT ") == 1 and "LAYER Metal2 ;\n        RECT 0.300 0.000 3.000 0.400 ;" in pin_a
    pin_b = section(text, "PIN B", "END B")
    assert pin_b.count(" RECT ") == 1 and "LAYER Metal1 ;\n        RECT 0.000 1.000 1.000 1.400 ;" in pin_b

    # net A's Metal1 under the via is obstructed with the unlabelled bar
    hidden = section(text, "  OBS", "  END\n")
    assert [line.strip() for line in hidden.strip().splitlines()] == [
        "LAYER Metal1 ;",
        "RECT 0.000 0.000 1.000 0.400 ;",
        "RECT 0.000 2.000 2.000 2.300 ;",
    ]


def test_lef_pins_follow_the_given_order(tmp_path):
    gds = block_gds(tmp_path / "block.gds")
    for order in (["A", "B"], ["B", "A"]):
        lef = tmp_path / f"{''.join(order)}.lef"
        write_lef(gds, "block", order, lef)
        text = lef.read_text()
        assert text.index(f"PIN {order[0]}") < text.index(f"PIN {order[1]}")


def test_lef_refuses_a_pin_without_label(tmp_path):
    with pytest.raises(LayoutError, match="pin C has no label on metal"):
        write_lef(block_gds(tmp_path / "block.gds"), "block", ["A", "B", "C"], tmp_path / "block.lef")
    assert not (tmp_path / "block.lef").exists()


def test_lef_refuses_a_label_off_metal(tmp_path):
    gds = write_gds(tmp_path / "block.gds", [(METAL1, (0, 0, 1000, 400))], [(METAL1_LABEL, "A", 5000, 5000)])
    with pytest.raises(LayoutError, match="lies on no Metal1 shape"):
        write_lef(gds, "block", ["A"], tmp_path / "block.lef")


def test_lef_refuses_a_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="is missing"):
        write_lef(tmp_path / "absent.gds", "block", ["A"], tmp_path / "block.lef")


def test_lef_refuses_a_garbled_gds(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(LayoutError, match="can't be read"):
        write_lef(gds, "block", ["A"], tmp_path / "block.lef")


def test_lef_refuses_a_missing_cell(tmp_path):
    with pytest.raises(LayoutError, match="has no cell spmirror; its top cells are block"):
        write_lef(block_gds(tmp_path / "block.gds"), "spmirror", ["A"], tmp_path / "block.lef")


# ---------------------------------------------------------------- pictures
def test_picture_has_the_asked_size(tmp_path):
    from arlen_sizer.layout.picture import picture

    png = tmp_path / "block.png"
    picture(block_gds(tmp_path / "block.gds"), "block", png, width=300, height=120)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (300, 120)


def test_picture_refuses_a_missing_gds(tmp_path):
    from arlen_sizer.layout.picture import picture

    with pytest.raises(LayoutError, match="is missing"):
        picture(tmp_path / "absent.gds", "block", tmp_path / "block.png")
    assert not (tmp_path / "block.png").exists()
