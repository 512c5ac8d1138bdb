from collections import Counter
from fractions import Fraction

import klayout.db as db
import pytest

from verlay import kit, spice
from verlay.checks import ParameterError
from verlay.primitives import cascode_mirror

from conftest import CASES

COUNTS = [(1, 10), (10, 1), (2, 2), (1, 2), (2, 1), (4, 4), (2, 20), (6, 3), (8, 15), (16, 16)]
SMALL = {"device": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "reference": 1, "output": 2,
         "cascode_w": 2.0, "cascode_l": 0.5, "diode": True, "dummies": 1}
MID = {"R": "mr", "O": "mo"}
DRAIN = {"R": "in", "O": "out"}


def centroid(order, unit):
    places = [index for index, letter in enumerate(order) if letter == unit]
    return Fraction(sum(places), len(places))


def fingers(gates, diffusions):
    """(gate, left diffusion, right diffusion) of every finger."""
    return [(gate, diffusions[index], diffusions[index + 1]) for index, gate in enumerate(gates)]


def pair_section(gates, diffusions, dummies):
    return gates[dummies:len(gates) - dummies], diffusions[dummies:len(diffusions) - dummies]


# unit order

@pytest.mark.parametrize("reference, output, order", [
    (1, 10, "OOOOOROOOOO"),
    (10, 1, "RRRRRORRRRR"),
    (2, 2, "ORRO"),
    (1, 2, "ORO"),
    (4, 4, "ORORRORO"),
])
def test_unit_order_of_known_counts(reference, output, order):
    assert cascode_mirror.unit_order(reference, output) == order


@pytest.mark.parametrize("reference, output", [(1, 1), (3, 1), (1, 9)])
def test_unit_order_of_two_odd_counts_is_refused(reference, output):
    with pytest.raises(ParameterError, match="both odd"):
        cascode_mirror.unit_order(reference, output)


@pytest.mark.parametrize("reference, output", COUNTS)
def test_unit_order_holds_every_unit_once(reference, output):
    order = cascode_mirror.unit_order(reference, output)
    assert Counter(order) == Counter({"R": reference, "O": output})


@pytest.mark.parametrize("reference, output", COUNTS)
def test_centroids_coincide(reference, output):
    order = cascode_mirror.unit_order(reference, output)
    assert order == order[::-1]
    assert centroid(order, "R") == centroid(order, "O") == Fraction(len(order) - 1, 2)


# mirror row

def test_mirror_row_of_2_2():
    gates, diffusions = cascode_mirror.mirror_row_nets("ORRO", 1, "in")
    assert gates == "b in in in in in in in in b".split()
    assert diffusions == "b s mo s mr s mr s mo s b".split()


@pytest.mark.parametrize("reference, output", COUNTS)
@pytest.mark.parametrize("gate", ["in", "g"])
def test_every_mirror_finger_has_its_source_on_s(reference, output, gate):
    order = cascode_mirror.unit_order(reference, output)
    gates, diffusions = pair_section(*cascode_mirror.mirror_row_nets(order, 2, gate), 2)
    assert len(gates) == 2 * len(order)
    for index, (finger_gate, left, right) in enumerate(fingers(gates, diffusions)):
        unit = order[index // 2]
        assert finger_gate == gate
        assert sorted((left, right)) == sorted(("s", MID[unit])), (order, index)


@pytest.mark.parametrize("reference, output", COUNTS)
def test_mirror_unit_shares_its_drain(reference, output):
    order = cascode_mirror.unit_order(reference, output)
    _, diffusions = pair_section(*cascode_mirror.mirror_row_nets(order, 1, "in"), 1)
    assert diffusions[0::2] == ["s"] * (len(order) + 1)
    assert diffusions[1::2] == [MID[unit] for unit in order]


# cascode row

def test_cascode_row_of_2_2():
    gates, diffusions = cascode_mirror.cascode_row_nets("ORRO", 1)
    assert gates == "b bias bias b bias bias bias bias b bias bias b".split()
    assert diffusions == "b mo out mo mr in mr in mr mo out mo b".split()


@pytest.mark.parametrize("reference, output", COUNTS)
def test_cascode_units_share_drain_and_separate_with_a_bulk_finger(reference, output):
    order = cascode_mirror.unit_order(reference, output)
    gates, diffusions = pair_section(*cascode_mirror.cascode_row_nets(order, 1), 1)
    found = fingers(gates, diffusions)
    position = 0
    for index, unit in enumerate(order):
        if index and order[index - 1] != unit:
            assert found[position] == ("b", MID[order[index - 1]], MID[unit]), (order, index)
            position += 1
        first, second = found[position:position + 2]
        assert first == ("bias", MID[unit], DRAIN[unit]), (order, index)
        assert second == ("bias", DRAIN[unit], MID[unit]), (order, index)
        position += 2
    assert position == len(found)


@pytest.mark.parametrize("dummies", [1, 2, 4])
def test_dummies_sit_on_bulk_and_share_the_end_diffusion(dummies):
    order = cascode_mirror.unit_order(2, 2)
    for gates, diffusions, end in (
            (*cascode_mirror.mirror_row_nets(order, dummies, "in"), "s"),
            (*cascode_mirror.cascode_row_nets(order, dummies), "mo")):
        assert len(diffusions) == len(gates) + 1
        assert gates[:dummies] == gates[-dummies:] == ["b"] * dummies
        assert diffusions[:dummies] == diffusions[-dummies:] == ["b"] * dummies
        assert diffusions[dummies] == diffusions[-dummies - 1] == end


# schematic

def schematic_devices(circuit):
    """(gate, sorted drain and source, w, l) of every device line."""
    devices = []
    for line in circuit.lines:
        words = line.split()
        drain, gate, source = words[1:4]
        size = dict(word.split("=") for word in words[6:])
        devices.append((gate, tuple(sorted((drain, source))), size["w"], size["l"]))
    return devices


def drawn_devices(params):
    order = cascode_mirror.unit_order(params["reference"], params["output"])
    gate = "in" if params["diode"] else "g"
    rows = [
        (cascode_mirror.mirror_row_nets(order, params["dummies"], gate), params["w"], params["l"]),
        (cascode_mirror.cascode_row_nets(order, params["dummies"]), params["cascode_w"], params["cascode_l"]),
    ]
    devices = []
    for (gates, diffusions), w, l in rows:
        size = (spice.si(w * 1e-6), spice.si(l * 1e-6))
        devices += [(gate, tuple(sorted((left, right))), *size) for gate, left, right in fingers(gates, diffusions)]
    return devices


def test_small_mirror_netlist_matches_expected_file():
    circuit = cascode_mirror.schematic("cm", **SMALL)
    assert spice.netlist([circuit]) == (CASES / "cm_nmos_w1_l1_1to2.spice").read_text()


@pytest.mark.parametrize("reference, output", [(1, 10), (10, 1), (2, 2), (6, 3), (4, 4)])
@pytest.mark.parametrize("diode", [True, False])
@pytest.mark.parametrize("dummies", [1, 3])
def test_schematic_has_the_devices_the_rows_draw(reference, output, diode, dummies):
    params = {**SMALL, "reference": reference, "output": output, "diode": diode, "dummies": dummies}
    circuit = cascode_mirror.schematic("cm", **params)
    assert Counter(schematic_devices(circuit)) == Counter(drawn_devices(params))


# ports of both diode settings

def labels(layout):
    top = layout.top_cell()
    texts = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.LABEL_DATATYPE:
            texts += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    return texts


@pytest.mark.parametrize("diode, ports", [
    (True, ["in", "out", "bias", "s", "b"]),
    (False, ["in", "out", "bias", "g", "s", "b"]),
])
def test_ports_of_each_diode_setting(diode, ports):
    params = {**SMALL, "diode": diode}
    assert cascode_mirror.schematic("cm", **params).ports == ports
    assert sorted(labels(cascode_mirror.layout("cm", **params))) == sorted(ports)


def test_open_mirror_keeps_its_gate_apart_from_in():
    circuit = cascode_mirror.schematic("cm", **{**SMALL, "diode": False})
    gates = {line.split()[2] for line in circuit.lines if line.startswith("XM")}
    assert gates == {"g", "b"}
    assert all(line.split()[2] != "in" for line in circuit.lines)


def test_rows_sit_in_one_bulk_ring():
    layout = cascode_mirror.layout("cm", **{**SMALL, "device": "sg13_hv_pmos"})
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["NWell"]))).merged()
    active = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"]))).merged()
    assert well.count() == 1
    assert (active - well).is_empty()
