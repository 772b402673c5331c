# ----------------------------------------------------------------------------
# test_model_reference.py
# Model figures against stored values and from poor starts
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from arlen_sizer import design, model
from arlen_sizer.compare import corners
from arlen_sizer.model import Circuit, ModelError

ROOT      = Path(__file__).resolve().parents[1]
REFERENCE = json.loads((ROOT / "tests" / "cases" / "model" / "reference.json").read_text())
CORNERS   = {corner.name: corner for corner in corners()}
AGREE     = 0.01


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "designs" / "lowgm_ota.toml")


@pytest.fixture(scope="module")
def found(point, typical_tables, hot_tables):
    """The figures of the reference at both corners, each corner on its own tables."""
    figures = {}
    for name, tables in (("typical", typical_tables), ("ff_hot", hot_tables)):
        corner = CORNERS[name]
        circuit = Circuit(point, tables, corner)
        prediction = model.predict(point, tables, corner)
        leakage = model.node_leakage(circuit)
        figures[name] = {key: getattr(prediction, key) for key in ("gm", "go", "tau", "noise", "inn_current",
                                                                    "offset", "gate_conductance")}
        figures[name].update(supply_current=circuit.supply_current(), out_leakage=leakage,
                             full_scale=model.full_scale(circuit, leakage))
    return figures


# ---------------------------------------------------------------- stored figures
def test_the_reference_says_how_it_was_written():
    assert "write_reference.py" in REFERENCE["generated"]
    assert set(REFERENCE["corners"]) == {"typical", "ff_hot"}


@pytest.mark.parametrize("corner", ["typical", "ff_hot"])
@pytest.mark.parametrize("figure", sorted(REFERENCE["units"]))
def test_each_figure_holds_its_stored_value(found, corner, figure):
    stored, now = REFERENCE["corners"][corner][figure], found[corner][figure]
    assert abs(now / stored - 1) <= AGREE, f"{figure} at {corner}: {now:.6g} now, {stored:.6g} stored"


# ---------------------------------------------------------------- poor starts
def test_the_output_mirror_from_a_poor_start_settles_where_a_good_start_does(point, typical_tables):
    good = Circuit(point, typical_tables, CORNERS["typical"])
    feed = good.mirror(2, good.split_nominal(), 0.6)[0]
    expected = good.output_mirror(feed, 0.6)[0]
    poor = Circuit(point, typical_tables, CORNERS["typical"])
    poor.curves["lift"] = (0.02, 0.9, 1e-6)
    assert poor.output_mirror(feed, 0.6)[0] == pytest.approx(expected, rel=1e-5)


def test_the_output_mirror_from_a_start_outside_its_region_takes_the_passes(point, typical_tables):
    good = Circuit(point, typical_tables, CORNERS["typical"])
    feed = good.mirror(2, good.split_nominal(), 0.6)[0]
    expected = good.output_mirror(feed, 0.6)[0]
    poor = Circuit(point, typical_tables, CORNERS["typical"])
    # G below LIFT, where Newton's method may not start
    poor.curves["lift"] = (0.3, 0.2, None)
    assert poor.output_newton(feed, 0.6, (0.3, 0.2)) is None
    assert poor.output_mirror(feed, 0.6)[0] == pytest.approx(expected, rel=1e-5)


def test_the_pair_from_a_poor_guess_settles_or_says_where_it_did_not(point, typical_tables):
    expected = Circuit(point, typical_tables, CORNERS["typical"]).pair(0.61, 0.59)
    poor = Circuit(point, typical_tables, CORNERS["typical"])
    try:
        state = poor.pair(0.61, 0.59, guess=(0.2, 0.7))
    except ModelError as error:
        assert "did not settle at INP 0.61 V, INN 0.59 V (typical)" in str(error)
    else:
        assert state["s1"] == pytest.approx(expected["s1"], abs=1e-7)
        assert state["i1a"] == pytest.approx(expected["i1a"], rel=1e-6)
