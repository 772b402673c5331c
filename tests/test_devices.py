# ----------------------------------------------------------------------------
# test_devices.py
# Validation of unit devices and unit arrays
# ----------------------------------------------------------------------------

import pytest

from arlen_sizer.devices import Device, DesignError, StackArray, UnitArray

PMOS = "sg13_lv_pmos"


# ---------------------------------------------------------------- limits
@pytest.mark.parametrize("w, l", [(0.15e-6, 0.13e-6), (10e-6, 10e-6), (0.5e-6, 1e-6)])
def test_device_at_limits_is_accepted(w, l):
    Device(PMOS, w, l)


@pytest.mark.parametrize("w, l, field", [
    (0.145e-6, 1e-6, "w = 0.145u is outside the model range 0.15u to 10u"),
    (10.005e-6, 1e-6, "w = 10.005u is outside"),
    (0.5e-6, 0.125e-6, "l = 0.125u is outside the model range 0.13u to 10u"),
    (0.5e-6, 10.005e-6, "l = 10.005u is outside"),
])
def test_device_just_past_a_limit_is_refused(w, l, field):
    with pytest.raises(DesignError, match=field):
        Device(PMOS, w, l)


def test_device_off_grid_is_refused():
    with pytest.raises(DesignError, match="off the 5 nm grid"):
        Device(PMOS, 0.152e-6, 1e-6)


@pytest.mark.parametrize("value", ["0.5u", None, float("nan"), True])
def test_device_size_that_is_no_number_is_refused(value):
    with pytest.raises(DesignError, match="is not a number"):
        Device(PMOS, value, 1e-6)


def test_unknown_model_is_refused():
    with pytest.raises(DesignError, match="model = 'nokit_pmos' is not a device of the kit"):
        Device("nokit_pmos", 0.5e-6, 0.5e-6)


# ---------------------------------------------------------------- arrays
UNIT = Device(PMOS, 0.15e-6, 1e-6)


@pytest.mark.parametrize("count, message", [(0, "below 1"), (2.0, "not a whole number"), (True, "not a whole number")])
def test_array_count_is_whole_and_positive(count, message):
    with pytest.raises(DesignError, match=message):
        UnitArray("A", UNIT, count, "D", "G", "S", "B")


def test_array_net_name_is_checked():
    with pytest.raises(DesignError, match="drain = 'D-1' is not a net name"):
        UnitArray("A", UNIT, 2, "D-1", "G", "S", "B")


def test_parallel_array_has_one_instance_per_unit():
    lines = UnitArray("A", UNIT, 3, "D", "G", "S", "B").spice_lines()
    assert lines == [f"XA{k} D G S B sg13_lv_pmos w=0.15u l=1u ng=1" for k in (1, 2, 3)]


def test_series_array_chains_source_to_drain():
    terminals = UnitArray("ST", UNIT, 3, "OUT", "G", "VDD", "VDD", series=True).terminals()
    assert [(d, s) for _, d, _, s, _ in terminals] == [("st1", "VDD"), ("st2", "st1"), ("OUT", "st2")]


# ---------------------------------------------------------------- stacks
def test_stacks_chain_their_units_from_source_to_drain():
    rows = StackArray("M6", UNIT, 2, 3, "D", "G", "S", "B").terminals()
    assert [r[0] for r in rows] == ["M6_1_1", "M6_1_2", "M6_1_3", "M6_2_1", "M6_2_2", "M6_2_3"]
    assert [(r[1], r[3]) for r in rows[:3]] == [("m6_1_1", "S"), ("m6_1_2", "m6_1_1"), ("D", "m6_1_2")]
    assert StackArray("M6", UNIT, 2, 3, "D", "G", "S", "B").gate_area == pytest.approx(6 * 0.15e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("stacks, length, message", [(0, 2, "stacks = 0 is below 1"), (2, 0, "length = 0 is below 1"),
                                                    (2.0, 2, "stacks = 2.0 is not a whole number")])
def test_stacks_of_no_units_are_refused(stacks, length, message):
    with pytest.raises(DesignError, match=message):
        StackArray("M6", UNIT, stacks, length, "D", "G", "S", "B")


def test_stack_net_name_is_checked():
    with pytest.raises(DesignError, match="gate = 'G G' is not a net name"):
        StackArray("M6", UNIT, 1, 2, "D", "G G", "S", "B")
