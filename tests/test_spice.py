import re

import pytest

from verlay import spice
from verlay.primitives import diff_pair

from conftest import CASES, POINTS


def test_small_pair_netlist_matches_expected_file():
    circuit = diff_pair.schematic("dp", "sg13_hv_nmos", 1.0, 1.0, 2, 1)
    assert spice.netlist([circuit]) == (CASES / "dp_nmos_w1_l1_f2_d1.spice").read_text()


def test_netlist_title_is_first_line():
    circuit = spice.Subckt("one", ["a", "b"])
    circuit.device("M0", "sg13_hv_nmos", ["a", "b", "b", "b"], w=2e-6, l=0.45e-6, ng=1)
    assert spice.netlist([circuit], title="one device").splitlines() == [
        "* one device",
        ".subckt one a b",
        "XM0 a b b b sg13_hv_nmos w=2u l=450n ng=1",
        ".ends one",
    ]


@pytest.mark.parametrize("key", ["m", "M"])
def test_device_multiplier_fails(key):
    circuit = spice.Subckt("one", ["a"])
    with pytest.raises(ValueError, match="m="):
        circuit.device("M0", "sg13_hv_nmos", ["a", "a", "a", "a"], w=1e-6, l=1e-6, **{key: 2})


@pytest.mark.parametrize("nets", [["x"], ["x", "y", "z"]])
def test_instance_net_count_must_match_ports(nets):
    inner = spice.Subckt("inner", ["a", "b"])
    outer = spice.Subckt("outer", ["x", "y", "z"])
    with pytest.raises(ValueError, match="ports of inner"):
        outer.instance("I0", inner, nets)


def test_instance_with_matching_nets_is_written():
    inner = spice.Subckt("inner", ["a", "b"])
    outer = spice.Subckt("outer", ["x", "y"])
    outer.instance("I0", inner, ["y", "x"])
    assert "XI0 y x inner" in outer.text().splitlines()


def test_repeated_port_fails():
    with pytest.raises(ValueError, match="repeated port"):
        spice.Subckt("one", ["a", "b", "a"])


def test_instance_written_twice_fails():
    circuit = spice.Subckt("one", ["a"])
    circuit.device("M0", "sg13_hv_nmos", ["a", "a", "a", "a"], w=1e-6, l=1e-6)
    with pytest.raises(ValueError, match="written twice"):
        circuit.device("M0", "sg13_hv_nmos", ["a", "a", "a", "a"], w=1e-6, l=1e-6)


@pytest.mark.parametrize("value, text", [(0, "0"), (1e-6, "1u"), (0.45e-6, "450n"), (1.5e-6, "1.5u"), (2.5e-15, "2.5f")])
def test_si_suffix(value, text):
    assert spice.si(value) == text


@pytest.mark.parametrize("name", sorted(POINTS))
def test_sweep_netlist_has_no_multiplier(built, name):
    _, netlist = built[name]
    for line in netlist.read_text().splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
