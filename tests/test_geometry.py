import klayout.db as db
import pytest

from verlay import kit
from verlay.primitives import guard_ring

PROBES = {
    "substrate": {"device": "sg13_hv_nmos", "w": 2.0, "l": 1.0, "fingers": 2},
    "nwell": {"device": "sg13_hv_pmos", "w": 1.0, "l": 0.45, "fingers": 2},
    "both": {"device": "sg13_hv_pmos", "w": 1.0, "l": 0.45, "fingers": 2},
}
RINGS = {"substrate": 1, "nwell": 1, "both": 2}
SIZE = 10.0
INNER = db.Box(0, 0, 10000, 10000)


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def holes(shapes):
    """Hole count of each merged polygon, sorted."""
    return sorted(polygon.holes() for polygon in shapes.merged().each())


def ring_only(shapes):
    return shapes - db.Region(INNER)


@pytest.fixture(scope="module")
def bare():
    return {kind: guard_ring.layout(f"gr_{kind}", kind, SIZE, SIZE) for kind in guard_ring.KINDS}


@pytest.fixture(scope="module")
def probed():
    return {kind: guard_ring.layout(f"gr_{kind}", kind, SIZE, SIZE, probe=PROBES[kind]) for kind in guard_ring.KINDS}


# closed rings

@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("name", ["Activ", "Metal1"])
def test_ring_is_closed(bare, kind, name):
    assert holes(region(bare[kind], name)) == [1] * RINGS[kind]


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("name", ["Activ", "Metal1"])
def test_ring_is_closed_around_probe(probed, kind, name):
    assert holes(ring_only(region(probed[kind], name))) == [1] * RINGS[kind]


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_ring_leaves_inner_box_empty(bare, kind):
    for name in ("Activ", "Metal1", "Cont"):
        assert (region(bare[kind], name) & db.Region(INNER)).is_empty()


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_probe_sits_inside_ring(probed, kind):
    for name in ("Activ", "GatPoly", "Metal1", "Metal2"):
        inside = region(probed[kind], name) & db.Region(INNER)
        assert not inside.is_empty(), name


# the measure itself

@pytest.mark.parametrize("side", range(4))
def test_hole_count_says_open_for_cut_ring(bare, side):
    metal = region(bare["substrate"], "Metal1")
    band = guard_ring.band_boxes(INNER, guard_ring.RING_WIDTH)[side]
    assert holes(metal) == [1]
    assert holes(metal - db.Region(band)) == [0]


def test_hole_count_says_open_for_narrow_gap(bare):
    metal = region(bare["nwell"], "Metal1")
    gap = db.Box(4000, -guard_ring.RING_WIDTH, 4005, 0)
    assert holes(metal - db.Region(gap)) == [0]


# wells and implants

def test_nwell_ring_sits_in_one_well(bare):
    well = region(bare["nwell"], "NWell")
    assert well.count() == 1
    assert (region(bare["nwell"], "Activ") - well).is_empty()


def test_substrate_ring_has_no_well(bare):
    assert region(bare["substrate"], "NWell").is_empty()
    assert holes(region(bare["substrate"], "pSD")) == [1]


def test_both_puts_only_inner_ring_in_well(bare):
    layout = bare["both"]
    well = region(layout, "NWell")
    rings = list(region(layout, "Activ").each())
    inner_ring, outer_ring = sorted(rings, key=lambda polygon: polygon.area())
    assert well.count() == 1
    assert (db.Region(inner_ring) - well).is_empty()
    assert (db.Region(outer_ring) & well).is_empty()
