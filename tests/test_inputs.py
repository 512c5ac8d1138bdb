import math
import re

import pytest

from verlay import build
from verlay.checks import ParameterError
from verlay.primitives import guard_ring

from conftest import SWEEPS

POINT = '[[diff_pair]]\nname = "{name}"\ndevice = "sg13_hv_nmos"\nw = 1.0\nl = 1.0\nfingers = 2\ndummies = 1\n'
NMOS_PROBE = {"device": "sg13_hv_nmos", "w": 2.0, "l": 1.0, "fingers": 2}
PMOS_PROBE = {**NMOS_PROBE, "device": "sg13_hv_pmos"}


def sweeps(tmp_path, text):
    path = tmp_path / "sweeps.toml"
    path.write_text(text)
    return path


# sweep file

def test_sweeps_file_missing_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing.toml"):
        build.load_sweeps(tmp_path / "missing.toml")


def test_sweeps_file_garbled_fails(tmp_path):
    with pytest.raises(ParameterError, match="sweeps.toml"):
        build.load_sweeps(sweeps(tmp_path, '[[diff_pair]\nname = "dp'))


def test_sweeps_unknown_primitive_fails(tmp_path):
    with pytest.raises(ParameterError, match="current_mirror"):
        build.load_sweeps(sweeps(tmp_path, '[[current_mirror]]\nname = "cm"\n'))


def test_sweeps_point_without_name_fails(tmp_path):
    with pytest.raises(ParameterError, match="no name"):
        build.load_sweeps(sweeps(tmp_path, POINT.replace('name = "{name}"\n', "")))


def test_sweeps_repeated_name_fails(tmp_path):
    with pytest.raises(ParameterError, match="dp_twice"):
        build.load_sweeps(sweeps(tmp_path, POINT.format(name="dp_twice") * 2))


def test_sweeps_two_points_load(tmp_path):
    points = build.load_sweeps(sweeps(tmp_path, POINT.format(name="dp_a") + POINT.format(name="dp_b")))
    assert list(points) == ["dp_a", "dp_b"]
    assert points["dp_a"] == ("diff_pair", {"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "fingers": 2, "dummies": 1})


@pytest.mark.parametrize("text", ['[diff_pair]\nname = "dp"\n', "diff_pair = 3\n"], ids=["table", "value"])
def test_sweeps_primitive_not_an_array_of_points_fails(tmp_path, text):
    with pytest.raises(ParameterError):
        build.load_sweeps(sweeps(tmp_path, text))


def test_main_unknown_cell_returns_2(tmp_path, capsys):
    assert build.main(["no_such_cell", "--sweeps", str(SWEEPS), "--out", str(tmp_path)]) == 2
    assert "no_such_cell" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# guard ring probe

@pytest.mark.parametrize("key", sorted(NMOS_PROBE))
def test_probe_missing_key_fails(key):
    probe = {name: value for name, value in NMOS_PROBE.items() if name != key}
    with pytest.raises(ParameterError, match="device, w, l and fingers"):
        guard_ring.check_probe("substrate", probe)


def test_probe_extra_key_fails():
    with pytest.raises(ParameterError, match="device, w, l and fingers"):
        guard_ring.check_probe("substrate", {**NMOS_PROBE, "m": 2})


@pytest.mark.parametrize("kind, probe", [("substrate", PMOS_PROBE), ("nwell", NMOS_PROBE), ("both", NMOS_PROBE)])
def test_probe_of_wrong_kind_for_ring_fails(kind, probe):
    with pytest.raises(ParameterError, match=f"{probe['device']} cannot sit in a {kind} ring"):
        guard_ring.check_probe(kind, probe)


@pytest.mark.parametrize("kind, probe", [("substrate", NMOS_PROBE), ("nwell", PMOS_PROBE), ("both", PMOS_PROBE)])
def test_probe_of_right_kind_for_ring_passes(kind, probe):
    guard_ring.check_probe(kind, probe)


def test_probe_with_bad_size_fails():
    with pytest.raises(ParameterError, match=r"\bl = 0.445"):
        guard_ring.check_probe("substrate", {**NMOS_PROBE, "l": 0.445})


def test_probe_too_big_for_ring_gives_size_needed():
    with pytest.raises(ParameterError) as error:
        guard_ring.layout("gr", "substrate", 2.0, 2.0, probe=NMOS_PROBE)
    found = re.search(r"probe needs (\d+\.\d{3}) x (\d+\.\d{3}) um", str(error.value))
    assert found, str(error.value)

    # the size it asks for, on the grid, must then fit
    width, height = (math.ceil(float(value) * 200) / 200 for value in found.groups())
    assert width > 2.0 and height > 2.0
    guard_ring.layout("gr", "substrate", width, height, probe=NMOS_PROBE)
