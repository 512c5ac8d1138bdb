import re

import pytest

from verlay.build import build
from verlay.checks import ParameterError
from verlay.primitives import mim_array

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


@pytest.mark.parametrize("change", [{"unit": 75.005}, {"columns": 17}, {"dummies": "yes"}, {"size": 5.0}])
def test_build_with_bad_parameter_writes_nothing(tmp_path, change):
    with pytest.raises(ParameterError):
        build("mim", "mim_array", {**GOOD, **change}, tmp_path)
    assert list(tmp_path.rglob("*")) == []
