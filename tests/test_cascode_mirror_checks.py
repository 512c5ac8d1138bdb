import re

import pytest

from verlay import checks
from verlay.checks import ParameterError
from verlay.primitives import cascode_mirror

from conftest import drawn_ring

GOOD = {"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "reference": 1, "output": 2,
        "cascode_w": 2.0, "cascode_l": 0.5, "diode": True, "dummies": 1}


def fails(patterns, **change):
    with pytest.raises(ParameterError) as error:
        cascode_mirror.check(**{**GOOD, **change})
    for pattern in patterns:
        assert re.search(pattern, str(error.value)), str(error.value)


def passes(**change):
    cascode_mirror.check(**{**GOOD, **change})


def test_good_point_passes():
    passes()


def test_unknown_device_fails():
    fails(["nokit_nmos", "sg13_hv_nmos"], device="nokit_nmos")


# sizes

@pytest.mark.parametrize("name, value, pattern", [
    ("w", 0.295, r"^w = 0.295 um is outside 0.3 to 100"),
    ("w", checks.W_MAX + 0.005, r"^w = 100.005 um is outside"),
    ("l", 0.445, r"^l = 0.445 um is outside 0.45 to 20"),
    ("l", checks.L_MAX + 0.005, r"^l = 20.005 um is outside"),
    ("cascode_w", 0.295, r"^cascode_w = 0.295 um is outside 0.3 to 100"),
    ("cascode_w", checks.W_MAX + 0.005, r"^cascode_w = 100.005 um is outside"),
    ("cascode_l", 0.445, r"^cascode_l = 0.445 um is outside 0.45 to 20"),
    ("cascode_l", checks.L_MAX + 0.005, r"^cascode_l = 20.005 um is outside"),
    ("cascode_w", 2.0025, r"^cascode_w = 2.0025 um is off the 5 nm grid"),
    ("cascode_l", 0.5025, r"^cascode_l = 0.5025 um is off the 5 nm grid"),
])
def test_size_past_limit_fails(name, value, pattern):
    fails([pattern], **{name: value})


@pytest.mark.parametrize("name, value", [
    ("w", 0.3), ("w", checks.W_MAX), ("l", 0.45), ("l", checks.L_MAX),
    ("cascode_w", 0.3), ("cascode_l", 0.45), ("cascode_l", checks.L_MAX),
])
def test_size_at_limit_passes(name, value):
    passes(**{name: value})


# counts

@pytest.mark.parametrize("name", ["reference", "output"])
@pytest.mark.parametrize("value", [0, cascode_mirror.UNITS_MAX + 1])
def test_units_out_of_range_fail(name, value):
    fails([rf"^{name} = {value} is outside 1 to 16"], **{"reference": 2, "output": 2, name: value})


@pytest.mark.parametrize("name", ["reference", "output"])
def test_units_at_limits_pass(name):
    passes(**{"reference": 2, "output": 2, name: cascode_mirror.UNITS_MAX})
    passes(**{"reference": 2, "output": 2, name: 1})


@pytest.mark.parametrize("dummies", [0, cascode_mirror.DUMMIES_MAX + 1])
def test_dummies_out_of_range_fail(dummies):
    fails([rf"^dummies = {dummies} is outside 1 to 4"], dummies=dummies)


@pytest.mark.parametrize("dummies", [1, cascode_mirror.DUMMIES_MAX])
def test_dummies_at_limits_pass(dummies):
    passes(dummies=dummies)


@pytest.mark.parametrize("name", ["reference", "output", "dummies"])
@pytest.mark.parametrize("value", ["2", None, True, 2.0])
def test_count_not_a_whole_number_fails(name, value):
    fails([rf"^{name} = ", "not a whole number"], **{name: value})


@pytest.mark.parametrize("value", [1, "true", None])
def test_diode_not_a_bool_fails(value):
    fails([r"^diode = ", "not true or false"], diode=value)


@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (5, 7)])
def test_two_odd_counts_fail(reference, output):
    fails([rf"reference = {reference} and output = {output} are both odd", "2 and 2"],
          reference=reference, output=output)


def test_cascode_row_just_too_long_fails():
    # 8 reference and 15 output units meet 16 times in the cascode row, so
    # 46 + 16 fingers fit in 64 with one dummy a side and not with two
    passes(reference=8, output=15, dummies=1)
    fails([r"need 66 fingers in the cascode row, more than 64"], reference=8, output=15, dummies=2)


# ring reach

# the bias block's m3, whose 22 fingers of 20 um make the ring wide, so its height decides
M3 = {**GOOD, "l": 20.0, "output": 10, "cascode_l": 2.0}


def test_rows_too_tall_for_the_ring_taps_fail():
    fails(["latch-up"], w=20.0, l=4.0, output=10, cascode_w=20.0)


def test_ring_just_too_tall_fails():
    fails([r"bulk ring of 492\.470 x 40\.005 um", r"20\.003 um from its taps", "LU.a and LU.b",
           r"The height is the smaller side and decides\. It is set by w and cascode_w, so use a narrower w or "
           r"cascode_w$"],
          **{**M3, "cascode_w": 29.025})


def test_ring_just_tall_enough_passes():
    passes(**{**M3, "cascode_w": 29.02})


def test_ring_just_too_wide_fails():
    # a 57.24 um cascode makes the ring tall, so its width decides
    fails([r"bulk ring of 40\.030 x 68\.220 um", r"20\.015 um from its taps",
           r"The width is the smaller side and decides\. It is set by l, cascode_l, reference, output and dummies, "
           r"so use a shorter l or cascode_l, or fewer units or dummies$"], l=4.205, cascode_w=57.24)


def test_ring_just_wide_enough_passes():
    passes(l=4.2, cascode_w=57.24)


def test_wide_cascode_of_m3_fails():
    fails([r"bulk ring of 492\.470 x 68\.220 um", r"34\.110 um from its taps", "LU.a and LU.b"],
          **{**M3, "cascode_w": 57.24})


def test_layout_refuses_the_ring_before_drawing(monkeypatch):
    def no_layout():
        raise AssertionError("layout started")

    monkeypatch.setattr(cascode_mirror, "new_layout", no_layout)
    with pytest.raises(ParameterError, match="latch-up"):
        cascode_mirror.layout("cm", **{**M3, "cascode_w": 57.24})


@pytest.mark.parametrize("change", [
    {},
    {"diode": False},
    {"device": "sg13_hv_pmos", "w": 2.0, "l": 12.0, "output": 10, "cascode_w": 4.0, "cascode_l": 2.0},
    {"device": "sg13_hv_pmos", "reference": 4, "output": 4, "cascode_l": 3.0, "diode": False, "dummies": 4},
    {"w": 0.3, "l": 0.45, "cascode_w": 0.3, "cascode_l": 0.45},
    {"l": 4.2, "cascode_w": 57.24},
    {**M3, "cascode_w": 29.02},
])
def test_checked_ring_is_the_drawn_ring(monkeypatch, change):
    point = {**GOOD, **change}
    assert drawn_ring(monkeypatch, cascode_mirror.layout, point) == cascode_mirror.ring_inner(**point)
