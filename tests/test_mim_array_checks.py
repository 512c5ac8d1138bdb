import re
import tomllib

import pytest

from verlay.build import build
from verlay.checks import ParameterError
from verlay.primitives import mim_array

from conftest import POINTS, ROOT

GOOD = {"unit": 5.0, "rows": 2, "columns": 2, "dummies": True}


def fails(call, *patterns):
    with pytest.raises(ParameterError) as error:
        call()
    for pattern in patterns:
        assert re.search(pattern, str(error.value)), str(error.value)


# unit size

def test_unit_limits_come_from_mim_rules():
    assert mim_array.UNIT_MIN == pytest.approx(1.145)
    assert mim_array.UNIT_MAX == pytest.approx(75.0)


def test_unit_below_area_minimum_fails():
    # 1.14 um meets MIM.a, but its square of 1.2996 um2 misses MIM.f
    fails(lambda: mim_array.check(**{**GOOD, "unit": 1.14}), r"unit = 1\.14 um", r"1\.145 to 75 um")


def test_unit_at_minimum_passes():
    mim_array.check(**{**GOOD, "unit": 1.145})


def test_unit_above_maximum_area_fails():
    fails(lambda: mim_array.check(**{**GOOD, "unit": 75.005}), r"unit = 75\.005", r"1\.145 to 75 um")


def test_unit_at_maximum_passes():
    mim_array.check(**{**GOOD, "unit": 75.0})


def test_unit_off_grid_fails():
    fails(lambda: mim_array.check(**{**GOOD, "unit": 10.1025}), r"unit = 10\.1025", "5 nm grid")


@pytest.mark.parametrize("value", ["5", None, True])
def test_unit_not_a_number_fails(value):
    fails(lambda: mim_array.check(**{**GOOD, "unit": value}), "unit = ", "not a number")


# counts

@pytest.mark.parametrize("name", ["rows", "columns"])
@pytest.mark.parametrize("value", [0, 17])
def test_count_just_past_limits_fails(name, value):
    fails(lambda: mim_array.check(**{**GOOD, name: value}), rf"{name} = {value}\b", r"1 to 16")


@pytest.mark.parametrize("name", ["rows", "columns"])
@pytest.mark.parametrize("value", [1, 16])
def test_count_at_limits_passes(name, value):
    mim_array.check(**{**GOOD, name: value})


@pytest.mark.parametrize("name", ["rows", "columns"])
@pytest.mark.parametrize("value", ["2", None, True, 2.0])
def test_count_not_a_whole_number_fails(name, value):
    fails(lambda: mim_array.check(**{**GOOD, name: value}), rf"{name} = ", "not a whole number")


# dummies

@pytest.mark.parametrize("value", [1, 0, "true", None])
def test_dummies_not_a_bool_fails(value):
    fails(lambda: mim_array.check(**{**GOOD, "dummies": value}), "dummies = ", "not true or false")


@pytest.mark.parametrize("value", [True, False])
def test_dummies_bool_passes(value):
    mim_array.check(**{**GOOD, "dummies": value})


# total area

def test_area_limit_is_mim_gr():
    assert mim_array.AREA_MAX == 174800.0


@pytest.mark.parametrize("shape", [{"rows": 4, "columns": 8, "dummies": False},
                                   {"rows": 2, "columns": 6, "dummies": True}])
def test_area_just_past_limit_fails(shape):
    # 32 units of 73.91 um hold 174806.02 um2
    fails(lambda: mim_array.check(unit=73.91, **shape), r"73\.91 um", r"174806\.02 um2", r"174800 um2", r"MIM\.gR")


@pytest.mark.parametrize("shape", [{"rows": 4, "columns": 8, "dummies": False},
                                   {"rows": 2, "columns": 6, "dummies": True}])
def test_area_just_inside_limit_passes(shape):
    # 32 units of 73.905 um hold 174782.37 um2
    mim_array.check(unit=73.905, **shape)


def test_dummy_ring_counts_in_the_area():
    mim_array.check(unit=73.91, rows=2, columns=6, dummies=False)
    fails(lambda: mim_array.check(unit=73.91, rows=2, columns=6, dummies=True), r"dummy ring \(32 units\)", "MIM.gR")


def test_area_of_random_draw_fails():
    fails(lambda: mim_array.check(unit=50.25, rows=11, columns=9, dummies=False),
          r"11 x 9 units of 50\.25 um hold 249981\.19 um2", r"174800 um2", r"MIM\.gR")


def test_largest_array_of_the_counts_fails():
    fails(lambda: mim_array.check(unit=75.0, rows=16, columns=16, dummies=True), r"\(324 units\)", r"1822500\.00 um2")


@pytest.mark.parametrize("name", sorted(name for name, (primitive, _) in POINTS.items() if primitive == "mim_array"))
def test_sweep_points_pass(name):
    mim_array.check(**POINTS[name][1])


def channel_arrays():
    sizes = tomllib.loads((ROOT / "design" / "channel.toml").read_text())
    return [pytest.param(entry, id=f"{block}.{name}") for block, entries in sizes.items()
            for name, entry in entries.items() if isinstance(entry, dict) and "unit" in entry]


@pytest.mark.parametrize("entry", channel_arrays())
@pytest.mark.parametrize("dummies", [False, True])
def test_channel_arrays_pass(entry, dummies):
    mim_array.check(**entry, dummies=dummies)


# nothing drawn on a bad parameter

def test_layout_raises_before_drawing(monkeypatch):
    def no_layout():
        raise AssertionError("layout started")

    monkeypatch.setattr(mim_array, "new_layout", no_layout)
    with pytest.raises(ParameterError):
        mim_array.layout("mim", **{**GOOD, "rows": 0})


def test_schematic_raises_before_writing(monkeypatch):
    def no_subckt(*args):
        raise AssertionError("subcircuit started")

    monkeypatch.setattr(mim_array, "Subckt", no_subckt)
    with pytest.raises(ParameterError):
        mim_array.schematic("mim", **{**GOOD, "unit": 1.14})


@pytest.mark.parametrize("change", [{"unit": 75.005}, {"columns": 17}, {"dummies": "yes"}, {"size": 5.0},
                                    {"unit": 50.25, "rows": 11, "columns": 9, "dummies": False}])
def test_build_with_bad_parameter_writes_nothing(tmp_path, change):
    with pytest.raises(ParameterError):
        build("mim", "mim_array", {**GOOD, **change}, tmp_path)
    assert list(tmp_path.rglob("*")) == []
