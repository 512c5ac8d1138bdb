import re

import pytest

from verlay import checks
from verlay.build import build
from verlay.checks import ParameterError
from verlay.primitives import diff_pair, guard_ring

DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]
GOOD_PAIR = {"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "fingers": 2, "dummies": 1}


def fails(call, *patterns):
    with pytest.raises(ParameterError) as error:
        call()
    for pattern in patterns:
        assert re.search(pattern, str(error.value)), str(error.value)


# finger size

@pytest.mark.parametrize("device", DEVICES)
def test_width_below_kit_minimum_fails(device):
    fails(lambda: checks.check_size(device, 0.295, 1.0), r"\bw = 0.295", r"0\.3 to 100(\.0)? um")


@pytest.mark.parametrize("device", DEVICES)
def test_width_at_kit_minimum_passes(device):
    checks.check_size(device, 0.30, 1.0)


@pytest.mark.parametrize("device", DEVICES)
def test_width_above_maximum_fails(device):
    fails(lambda: checks.check_size(device, checks.W_MAX + 0.005, 1.0), r"\bw = ", r"0\.3 to 100(\.0)? um")
    checks.check_size(device, checks.W_MAX, 1.0)


@pytest.mark.parametrize("device", DEVICES)
def test_length_below_kit_minimum_fails(device):
    fails(lambda: checks.check_size(device, 1.0, 0.445), r"\bl = 0.445", r"0\.45 to 20(\.0)? um")
    checks.check_size(device, 1.0, 0.45)


@pytest.mark.parametrize("device", DEVICES)
def test_length_above_maximum_fails(device):
    fails(lambda: checks.check_size(device, 1.0, checks.L_MAX + 0.005), r"\bl = ", r"0\.45 to 20(\.0)? um")
    checks.check_size(device, 1.0, checks.L_MAX)


@pytest.mark.parametrize("w, l, name", [(1.0025, 1.0, "w"), (1.0, 1.0025, "l")])
def test_size_off_grid_fails(w, l, name):
    fails(lambda: checks.check_size("sg13_hv_nmos", w, l), rf"\b{name} = 1.0025", r"5 nm grid")


def test_size_on_grid_passes():
    checks.check_size("sg13_hv_pmos", 1.005, 1.005)


@pytest.mark.parametrize("value", ["1.0", None, True])
def test_size_not_a_number_fails(value):
    fails(lambda: checks.check_size("sg13_hv_nmos", value, 1.0), r"\bw = ", "not a number")
    fails(lambda: checks.check_size("sg13_hv_nmos", 1.0, value), r"\bl = ", "not a number")


def test_unknown_device_fails():
    fails(lambda: checks.check_device("nfet"), "device = 'nfet'", "sg13_hv_nmos, sg13_hv_pmos")


# diff pair counts

@pytest.mark.parametrize("fingers", [0, 1, 3, 31, 33, 34])
def test_pair_fingers_it_cannot_arrange_fail(fingers):
    fails(lambda: diff_pair.check(**{**GOOD_PAIR, "fingers": fingers}), rf"fingers = {fingers}\b", r"2 to 32")


@pytest.mark.parametrize("fingers", [2, 4, 6, 32])
def test_pair_even_fingers_pass(fingers):
    diff_pair.check(**{**GOOD_PAIR, "fingers": fingers})


@pytest.mark.parametrize("dummies", [0, 9])
def test_pair_dummies_out_of_range_fail(dummies):
    fails(lambda: diff_pair.check(**{**GOOD_PAIR, "dummies": dummies}), rf"dummies = {dummies}\b", r"1 to 8")


@pytest.mark.parametrize("dummies", [1, 8])
def test_pair_dummies_in_range_pass(dummies):
    diff_pair.check(**{**GOOD_PAIR, "dummies": dummies})


@pytest.mark.parametrize("name", ["fingers", "dummies"])
@pytest.mark.parametrize("value", ["2", None, True, 2.0])
def test_pair_count_not_a_whole_number_fails(name, value):
    fails(lambda: diff_pair.check(**{**GOOD_PAIR, name: value}), rf"{name} = ", "not a whole number")


def test_pair_unknown_device_fails():
    fails(lambda: diff_pair.check(**{**GOOD_PAIR, "device": "nokit_nmos"}), "nokit_nmos", "sg13_hv_nmos")


# guard ring

def test_ring_unknown_kind_fails():
    fails(lambda: guard_ring.check("deep_nwell", 10.0, 10.0), "kind = 'deep_nwell'", "substrate, nwell, both")


@pytest.mark.parametrize("name", ["inner_width", "inner_height"])
@pytest.mark.parametrize("value", [0.995, 2000.005])
def test_ring_inner_size_out_of_range_fails(name, value):
    size = {"inner_width": 10.0, "inner_height": 10.0, name: value}
    fails(lambda: guard_ring.check("substrate", **size), rf"{name} = ", r"1(\.0)? to 2000(\.0)? um")


@pytest.mark.parametrize("value", [1.0, 2000.0])
def test_ring_inner_size_at_limits_passes(value):
    guard_ring.check("nwell", value, value)


@pytest.mark.parametrize("value", ["10", None, True])
def test_ring_inner_size_not_a_number_fails(value):
    fails(lambda: guard_ring.check("both", value, 10.0), "inner_width = ", "not a number")


def test_ring_inner_size_off_grid_fails():
    fails(lambda: guard_ring.check("both", 10.0, 10.0025), "inner_height = ", "5 nm grid")


# nothing drawn on a bad parameter

def test_pair_layout_raises_before_drawing(monkeypatch):
    def no_layout():
        raise AssertionError("layout started")

    monkeypatch.setattr(diff_pair, "new_layout", no_layout)
    with pytest.raises(ParameterError):
        diff_pair.layout("dp", **{**GOOD_PAIR, "fingers": 3})


def test_pair_schematic_raises_before_writing(monkeypatch):
    def no_subckt(*args):
        raise AssertionError("subcircuit started")

    monkeypatch.setattr(diff_pair, "Subckt", no_subckt)
    with pytest.raises(ParameterError):
        diff_pair.schematic("dp", **{**GOOD_PAIR, "dummies": 0})


@pytest.mark.parametrize("change", [{"fingers": 3}, {"w": 0.295}, {"device": "nfet"}, {"width": 1.0}])
def test_build_with_bad_parameter_writes_nothing(tmp_path, change):
    with pytest.raises(ParameterError):
        build("dp", "diff_pair", {**GOOD_PAIR, **change}, tmp_path)
    assert list(tmp_path.rglob("*")) == []


# latch-up reach of the bulk ring

PROBE = {"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "fingers": 1}


def test_probe_ring_at_latch_up_reach_passes():
    guard_ring.layout("ring", "substrate", 40.0, 40.0, PROBE)


def test_probe_ring_just_past_latch_up_reach_fails():
    fails(lambda: guard_ring.layout("ring", "substrate", 40.005, 40.005, PROBE), r"20\.003 um", r"LU\.a and LU\.b",
          r"use a smaller inner_width, or leave out the probe$")


def test_ring_without_device_is_not_held_to_latch_up_reach():
    guard_ring.layout("ring", "substrate", 100.0, 100.0)


def test_pair_too_large_for_one_ring_fails_before_writing(tmp_path):
    params = {"device": "sg13_hv_pmos", "w": 100.0, "l": 20.0, "fingers": 2, "dummies": 1}
    fails(lambda: build("big", "diff_pair", params, tmp_path), r"LU\.a and LU\.b")
    assert not list(tmp_path.rglob("*.gds"))
