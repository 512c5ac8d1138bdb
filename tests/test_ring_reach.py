import re

import pytest

from verlay.blocks import sizes
from verlay.checks import ParameterError
from verlay.primitives import diff_pair, guard_ring, pseudo_resistor

from conftest import POINTS, drawn_ring

LIMIT = "more than the 20.0 um that latch-up rules LU.a and LU.b allow"
PROBE = {"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "fingers": 1}


def fails(call, *patterns):
    with pytest.raises(ParameterError) as error:
        call()
    message = str(error.value)
    for pattern in patterns:
        assert re.search(pattern, message), message
    return message


def refused(call, side, setters):
    """A latch-up refusal naming the side that decides and the parameters that set it."""
    message = fails(call, re.escape(LIMIT), rf"The {side} is the smaller side and decides",
                    rf"It is set by {re.escape(setters)}, so use ")
    assert "smaller ring" not in message
    return message


# diff_pair, the width deciding in tall pairs and the height in long ones

PAIR_WIDTH = [
    # device, fingers, largest l at w = 100 um, message past it
    ("sg13_hv_nmos", 2, 6.01, r"bulk ring of 40\.010 x 105\.540 um inside has its middle 20\.005 um"),
    ("sg13_hv_pmos", 4, 5.47, r"bulk ring of 40\.030 x 210\.580 um inside has its middle 20\.015 um"),
]
PAIR_HEIGHT = [
    # device, fingers, largest w at l = 20 um, message past it, what sets the height
    ("sg13_hv_pmos", 2, 34.46, r"bulk ring of 124\.620 x 40\.005 um inside has its middle 20\.003 um", "w"),
    ("sg13_hv_nmos", 4, 14.71, r"bulk ring of 126\.830 x 40\.010 um inside has its middle 20\.005 um",
     "w and fingers (4 or more a side take two rows)"),
]


def pair(device, w, l, fingers, dummies=1):
    return lambda: diff_pair.check(device, w, l, fingers, dummies)


@pytest.mark.parametrize("device, fingers, l, message", PAIR_WIDTH)
def test_pair_just_short_enough_passes(device, fingers, l, message):
    pair(device, 100.0, l, fingers)()


@pytest.mark.parametrize("device, fingers, l, message", PAIR_WIDTH)
def test_pair_just_too_long_fails_on_its_width(device, fingers, l, message):
    text = refused(pair(device, 100.0, round(l + 0.005, 3), fingers), "width", "l, fingers and dummies")
    assert re.search(message, text), text
    assert "use a shorter l, or fewer fingers or dummies" in text


@pytest.mark.parametrize("device, fingers, w, message, setters", PAIR_HEIGHT)
def test_pair_just_narrow_enough_passes(device, fingers, w, message, setters):
    pair(device, w, 20.0, fingers)()


@pytest.mark.parametrize("device, fingers, w, message, setters", PAIR_HEIGHT)
def test_pair_just_too_wide_fails_on_its_height(device, fingers, w, message, setters):
    text = refused(pair(device, round(w + 0.005, 3), 20.0, fingers), "height", setters)
    assert re.search(message, text), text
    assert "use a narrower w" in text


def test_pair_extra_dummy_widens_the_ring_past_the_reach():
    pair("sg13_hv_nmos", 100.0, 6.01, 2, dummies=1)()
    refused(pair("sg13_hv_nmos", 100.0, 6.01, 2, dummies=2), "width", "l, fingers and dummies")


def test_pair_two_rows_are_advised_one_row():
    text = refused(pair("sg13_hv_nmos", 14.715, 20.0, 4), "height", "w and fingers (4 or more a side take two rows)")
    assert "or 2 fingers a side in one row" in text


def test_pair_layout_refuses_the_ring_before_drawing(monkeypatch):
    def no_layout():
        raise AssertionError("layout started")

    monkeypatch.setattr(diff_pair, "new_layout", no_layout)
    refused(lambda: diff_pair.layout("dp", "sg13_hv_pmos", 100.0, 20.0, 2, 1), "height", "w")


def test_pair_schematic_refuses_the_ring():
    refused(lambda: diff_pair.schematic("dp", "sg13_hv_pmos", 100.0, 20.0, 2, 1), "height", "w")


# pseudo_resistor

def chain(w, l, segments=2):
    return lambda: pseudo_resistor.check(w, l, segments)


CHAIN = [
    # w, l just inside, the point one step past, the side that decides, what sets it, message, advice
    (100.0, 18.45, (100.0, 18.455), "width", "l and segments",
     r"bulk ring of 40\.010 x 103\.740 um inside has its middle 20\.005 um", "use a shorter l or fewer segments"),
    (36.26, 20.0, (36.265, 20.0), "height", "w and segments",
     r"bulk ring of 43\.100 x 40\.005 um inside has its middle 20\.003 um", "use a narrower w or fewer segments"),
]


@pytest.mark.parametrize("w, l, past, side, setters, message, advice", CHAIN)
def test_chain_just_inside_passes(w, l, past, side, setters, message, advice):
    chain(w, l)()


@pytest.mark.parametrize("w, l, past, side, setters, message, advice", CHAIN)
def test_chain_one_step_past_fails_on_the_side_that_decides(w, l, past, side, setters, message, advice):
    text = refused(chain(*past), side, setters)
    assert re.search(message, text), text
    assert advice in text


def test_chain_extra_segment_adds_a_track_past_the_reach():
    refused(chain(36.26, 20.0, segments=3), "height", "w and segments")


def test_chain_layout_refuses_the_ring_before_drawing(monkeypatch):
    def no_layout():
        raise AssertionError("layout started")

    monkeypatch.setattr(pseudo_resistor, "new_layout", no_layout)
    refused(lambda: pseudo_resistor.layout("pr", 60.0, 20.0, 2), "width", "l and segments")


# guard_ring, whose size is its own

@pytest.mark.parametrize("width, height", [(40.0, 40.005), (40.005, 40.0)])
def test_probe_ring_with_one_side_in_reach_passes(width, height):
    guard_ring.check("substrate", width, height, PROBE)


@pytest.mark.parametrize("width, height, side", [(45.0, 40.005, "height"), (40.005, 45.0, "width")])
def test_probe_ring_just_past_reach_names_the_deciding_size(width, height, side):
    text = refused(lambda: guard_ring.check("substrate", width, height, PROBE), side, f"inner_{side}")
    assert f"use a smaller inner_{side}, or leave out the probe" in text


def test_square_probe_ring_just_too_large_names_its_width():
    fails(lambda: guard_ring.check("substrate", 40.005, 40.005, PROBE),
          r"The width is as large as the height and decides", "inner_width")


def test_probe_ring_schematic_refuses_the_ring():
    fails(lambda: guard_ring.schematic("ring", "substrate", 45.0, 45.0, PROBE), re.escape(LIMIT))
    guard_ring.schematic("ring", "substrate", 45.0, 45.0)


@pytest.mark.parametrize("probe", [{"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0},
                                   {**PROBE, "w": "1.0"}, "probe"])
def test_garbled_probe_fails_before_the_reach(probe):
    fails(lambda: guard_ring.check("substrate", 45.0, 45.0, probe), r"^probe|^w = ")


# sizes of design/channel.toml

@pytest.mark.parametrize("block, key, inside, past", [
    ("conveyor", "pair", {"w": 34.46, "l": 20.0}, {"w": 34.465, "l": 20.0}),
    ("preamp", "m0", {"w": 36.26, "l": 20.0}, {"w": 36.265, "l": 20.0}),
])
def test_channel_sizes_refuse_a_ring_past_the_reach(block, key, inside, past):
    data = sizes.load()
    data[block][key].update(inside)
    sizes.check(data)
    data[block][key].update(past)
    message = fails(lambda: sizes.check(data), rf"^design/channel\.toml: {block}\.{key} the bulk ring",
                    r"The height is the smaller side", r"use a narrower w")
    assert "smaller ring" not in message


# the ring that check() measures is the one that layout() draws

def sweep(primitive):
    return [params for name, (kind, params) in POINTS.items() if kind == primitive]


@pytest.mark.parametrize("point", sweep("diff_pair") + [
    {"device": "sg13_hv_nmos", "w": 100.0, "l": 6.01, "fingers": 2, "dummies": 1},
    {"device": "sg13_hv_pmos", "w": 100.0, "l": 5.47, "fingers": 4, "dummies": 1},
    {"device": "sg13_hv_pmos", "w": 34.46, "l": 20.0, "fingers": 2, "dummies": 1},
    {"device": "sg13_hv_nmos", "w": 14.71, "l": 20.0, "fingers": 4, "dummies": 1},
    {"device": "sg13_hv_pmos", "w": 0.3, "l": 0.45, "fingers": 32, "dummies": 8},
    {"device": "sg13_hv_nmos", "w": 2.005, "l": 1.335, "fingers": 10, "dummies": 3},
])
def test_checked_pair_ring_is_the_drawn_ring(monkeypatch, point):
    assert drawn_ring(monkeypatch, diff_pair.layout, point) == diff_pair.ring_inner(**point)


@pytest.mark.parametrize("point", sweep("pseudo_resistor") + [
    {"w": 100.0, "l": 18.45, "segments": 2},
    {"w": 36.26, "l": 20.0, "segments": 2},
    {"w": 32.66, "l": 0.45, "segments": 8},
    {"w": 1.005, "l": 3.335, "segments": 5},
])
def test_checked_chain_ring_is_the_drawn_ring(monkeypatch, point):
    assert drawn_ring(monkeypatch, pseudo_resistor.layout, point) == pseudo_resistor.ring_inner(**point)
