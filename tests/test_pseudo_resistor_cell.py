import re

import klayout.db as db
import pytest

from verlay import kit, spice
from verlay.checks import L_MAX, W_MAX, ParameterError
from verlay.primitives import pseudo_resistor

from conftest import CASES

GOOD = {"w": 0.3, "l": 0.45, "segments": 2}


def fails(call, *patterns):
    with pytest.raises(ParameterError) as error:
        call()
    for pattern in patterns:
        assert re.search(pattern, str(error.value)), str(error.value)


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def label_y(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != kit.LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = shape.text_pos.y
    return found


def diffusion_stripes(layout):
    """Metal1 contact stripes of the PCell, left to right, in top cell coordinates."""
    pcell = next(cell for cell in layout.each_cell() if cell.name.endswith("_pmosHV"))
    metal = layout.layer(*kit.LAYERS["Metal1"])
    stripes = []
    for found in layout.top_cell().begin_shapes_rec(metal):
        if found.cell().cell_index() == pcell.cell_index():
            stripes.append(found.shape().bbox().transformed(found.trans()))
    return sorted(stripes, key=lambda stripe: stripe.left)


def track_of(layout, stripe):
    """y of the Via1 that the Metal1 joined to a stripe lands on."""
    joined = region(layout, "Metal1").interacting(db.Region(stripe))
    vias = region(layout, "Via1") & joined
    assert vias.count() == 1, f"{vias.count()} vias on the stripe at x = {stripe.left}"
    return next(vias.each()).bbox().center().y


@pytest.fixture(scope="module")
def cells():
    return {segments: pseudo_resistor.layout(f"pr_s{segments}", 0.3, 0.45, segments) for segments in (2, 3, 8)}


# parameters

def test_good_parameters_pass():
    pseudo_resistor.check(**GOOD)


@pytest.mark.parametrize("segments", [1, 9])
def test_segments_out_of_range_fail(segments):
    fails(lambda: pseudo_resistor.check(**{**GOOD, "segments": segments}), rf"segments = {segments}\b", r"2 to 8")


@pytest.mark.parametrize("segments", [2, 8])
def test_segments_at_limits_pass(segments):
    pseudo_resistor.check(**{**GOOD, "segments": segments})


@pytest.mark.parametrize("value", [2.0, "2", None, True])
def test_segments_not_a_whole_number_fails(value):
    fails(lambda: pseudo_resistor.check(**{**GOOD, "segments": value}), r"segments = ", "not a whole number")


@pytest.mark.parametrize("name, value, limits", [
    ("w", 0.295, r"0\.3 to 100"), ("w", W_MAX + 0.005, r"0\.3 to 100"),
    ("l", 0.445, r"0\.45 to 20"), ("l", L_MAX + 0.005, r"0\.45 to 20"),
])
def test_size_just_outside_range_fails(name, value, limits):
    fails(lambda: pseudo_resistor.check(**{**GOOD, name: value}), rf"\b{name} = ", limits)


def test_size_off_grid_fails():
    fails(lambda: pseudo_resistor.check(**{**GOOD, "l": 0.4525}), r"\bl = 0.4525", "5 nm grid")


def test_layout_and_schematic_check_their_parameters():
    fails(lambda: pseudo_resistor.layout("pr", 0.3, 0.45, 1), "segments = 1")
    fails(lambda: pseudo_resistor.schematic("pr", 0.3, 0.45, 9), "segments = 9")


def test_chain_too_large_for_latch_up_fails():
    fails(lambda: pseudo_resistor.layout("pr", 60.0, 20.0, 2), "LU.a")
    pseudo_resistor.layout("pr", 60.0, 0.45, 2)


# chain and schematic

@pytest.mark.parametrize("segments, nets", [
    (2, "a n1 b"), (3, "a n1 n2 b"), (8, "a n1 n2 n3 n4 n5 n6 n7 b"),
])
def test_chain_runs_from_a_through_inner_nodes_to_b(segments, nets):
    assert pseudo_resistor.chain(segments) == nets.split()


def test_two_segment_netlist_matches_expected_file():
    circuit = pseudo_resistor.schematic("pr", 0.3, 0.45, 2)
    assert spice.netlist([circuit]) == (CASES / "pseudo_resistor" / "w0p3_l0p45_s2.spice").read_text()


@pytest.mark.parametrize("segments", [2, 5, 8])
def test_schematic_devices_are_in_series_from_a_to_b(segments):
    circuit = pseudo_resistor.schematic("pr", 1.0, 2.0, segments)
    assert circuit.ports == ["a", "b", "g", "w"]
    devices = [line.split() for line in circuit.lines]
    assert len(devices) == segments
    end = "a"
    for _, drain, gate, source, bulk, model, *_ in devices:
        assert model == "sg13_hv_pmos"
        assert (drain, gate, bulk) == (end, "g", "w")
        end = source
    assert end == "b"


# layout

@pytest.mark.parametrize("segments", [2, 3, 8])
def test_row_has_one_gate_per_segment(cells, segments):
    assert len(list(region(cells[segments], "GatPoly").each())) == segments


@pytest.mark.parametrize("segments", [2, 3, 8])
def test_diffusions_reach_their_tracks_in_chain_order(cells, segments):
    layout = cells[segments]
    stripes = diffusion_stripes(layout)
    assert len(stripes) == segments + 1
    tracks = [track_of(layout, stripe) for stripe in stripes]
    labels = label_y(layout)
    assert tracks[0] == labels["a"]
    assert tracks[-1] == labels["b"]
    assert len(set(tracks)) == segments + 1


@pytest.mark.parametrize("segments", [2, 8])
def test_ring_closes(cells, segments):
    layout = cells[segments]
    rings = [polygon for polygon in region(layout, "Activ").each() if polygon.holes() == 1]
    assert len(rings) == 1
    metal = [polygon for polygon in region(layout, "Metal1").each() if polygon.holes() == 1]
    assert len(metal) == 1

    # everything but the ring and its well lies in the hole
    ring = db.Region(rings[0])
    hole = db.Region(db.Polygon(list(rings[0].each_point_hull()))) - ring
    for name in ("GatPoly", "Metal2", "Via1"):
        assert (region(layout, name) - hole).is_empty(), name
    assert (region(layout, "Activ") - ring - hole).is_empty()


@pytest.mark.parametrize("segments", [2, 8])
def test_devices_sit_in_one_well(cells, segments):
    layout = cells[segments]
    well = region(layout, "NWell")
    assert well.count() == 1
    assert (region(layout, "Activ") - well).is_empty()
    assert (region(layout, "GatPoly") - well).is_empty()


@pytest.mark.parametrize("segments", [2, 8])
def test_ring_carries_no_via_to_the_tracks(cells, segments):
    # the ring is the port w; a via on it would tie the well to a track such as b
    layout = cells[segments]
    ring = db.Region([polygon for polygon in region(layout, "Activ").each() if polygon.holes() == 1])
    assert (region(layout, "Via1") & ring).is_empty()


def test_ring_is_the_well_port(cells):
    layout = cells[2]
    top = layout.top_cell()
    pins = db.Region(top.shapes(layout.layer(kit.LAYERS["Metal1"][0], kit.PIN_DATATYPE)))
    ring = db.Region([polygon for polygon in region(layout, "Metal1").each() if polygon.holes() == 1])
    assert not pins.is_empty()
    assert (pins - ring).is_empty()
    assert "w" in label_y(layout)
