from collections import Counter

import klayout.db as db
import pytest

from verlay import kit
from verlay.primitives import mim_array

UNIT = 5.0
ROWS, COLUMNS = 2, 3


def region(layout, name, datatype=0):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(kit.LAYERS[name][0], datatype))).merged()


def label_spot(layout, text):
    top = layout.top_cell()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != kit.LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                spot = shape.text_pos
                return db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
    raise AssertionError(f"no label {text}")


def split_units(layout):
    """MIM polygons of the active and the dummy units, told apart by where they are drawn."""
    unit_nm = round(UNIT * 1000)
    wanted = {True: [], False: []}
    for row, column, dummy in mim_array.positions(ROWS, COLUMNS, True):
        wanted[dummy].append(mim_array.unit_box(unit_nm, row, column))
    return db.Region(wanted[False]), db.Region(wanted[True])


@pytest.fixture(scope="module")
def ringed():
    return mim_array.layout("mim_d", UNIT, ROWS, COLUMNS, True)


@pytest.fixture(scope="module")
def bare():
    return mim_array.layout("mim", UNIT, ROWS, COLUMNS, False)


# units

def test_unit_positions_with_ring():
    found = mim_array.positions(ROWS, COLUMNS, True)
    assert len(found) == (ROWS + 2) * (COLUMNS + 2)
    assert Counter(dummy for _, _, dummy in found) == {False: ROWS * COLUMNS, True: 2 * (ROWS + COLUMNS) + 4}


def test_mim_count_with_and_without_ring(ringed, bare):
    assert region(ringed, "MIM").count() == (ROWS + 2) * (COLUMNS + 2)
    assert region(bare, "MIM").count() == ROWS * COLUMNS


def test_active_mim_area_is_rows_by_columns_units(ringed, bare):
    active, dummies = split_units(ringed)
    unit_area = round(UNIT * 1000) ** 2
    assert (region(ringed, "MIM") & active).area() == ROWS * COLUMNS * unit_area
    assert (region(ringed, "MIM") & dummies).area() == (2 * (ROWS + COLUMNS) + 4) * unit_area
    assert region(bare, "MIM").area() == ROWS * COLUMNS * unit_area


def test_every_mim_has_its_top_plate_contacts(ringed):
    contacts = region(ringed, "Vmim")
    for mim in region(ringed, "MIM").each():
        assert not (db.Region(mim) & contacts).is_empty()


# plates

def test_one_bottom_plate_under_every_mim(ringed):
    metal = region(ringed, "Metal5")
    assert metal.count() == 1
    assert (region(ringed, "MIM") - metal).is_empty()


def test_active_top_plates_are_one_net(ringed):
    active, dummies = split_units(ringed)
    top = region(ringed, "TopMetal1").interacting(label_spot(ringed, "top"))
    assert top.count() == 1
    assert active.not_interacting(top).is_empty()
    assert (top & dummies).is_empty()


def test_dummy_top_plates_drop_onto_bottom_plate(ringed):
    active, dummies = split_units(ringed)
    metal = region(ringed, "TopMetal1")
    ring = metal.interacting(dummies)
    assert ring.count() == 1
    assert (ring & active).is_empty()
    assert dummies.not_interacting(ring).is_empty()

    # shorting vias sit in the ring, off every MIM and on the bottom plate
    vias = region(ringed, "TopVia1")
    assert vias.count() > 0
    assert (vias - ring).is_empty()
    assert (vias & region(ringed, "MIM")).is_empty()
    assert (vias - region(ringed, "Metal5")).is_empty()


def test_top_plate_has_no_via_to_bottom_plate(ringed, bare):
    for layout in (ringed, bare):
        top = region(layout, "TopMetal1").interacting(label_spot(layout, "top"))
        assert (region(layout, "TopVia1") & top).is_empty()


def test_bare_array_has_one_top_plate(bare):
    assert region(bare, "TopMetal1").count() == 1
    assert region(bare, "TopVia1").is_empty()


def test_bottom_label_sits_on_bottom_plate_off_the_mims(ringed, bare):
    for layout in (ringed, bare):
        spot = label_spot(layout, "bottom")
        assert not (region(layout, "Metal5") & spot).is_empty()
        assert (region(layout, "MIM") & spot).is_empty()


# schematic

def test_schematic_has_active_units_on_plates_and_dummies_shorted():
    circuit = mim_array.schematic("mim_d", UNIT, ROWS, COLUMNS, True)
    cards = Counter(" ".join(line.split()[1:]) for line in circuit.lines)
    assert cards == {
        "top bottom cap_cmim w=5u l=5u": ROWS * COLUMNS,
        "bottom bottom cap_cmim w=5u l=5u": 2 * (ROWS + COLUMNS) + 4,
    }
    assert circuit.ports == ["top", "bottom"]


def test_schematic_without_ring_has_no_dummies():
    circuit = mim_array.schematic("mim", 10.11, 1, 3, False)
    assert [line.split()[1:] for line in circuit.lines] == [["top", "bottom", "cap_cmim", "w=10.11u", "l=10.11u"]] * 3


# spacing

@pytest.mark.parametrize("unit, space", [(10.11, 2000), (1.64, 2000), (1.5, 2140), (1.145, 2495)])
def test_space_grows_for_small_units(unit, space):
    assert mim_array.space(round(unit * 1000)) == space
