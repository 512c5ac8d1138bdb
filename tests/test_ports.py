import klayout.db as db
import pytest

from verlay import kit

from conftest import POINTS

METALS = {kit.LAYERS[name][0]: name for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def labels(layout):
    """(text, layer number, position) of every label in the top cell."""
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, info.layer, shape.text_pos))
    return found


def ports(netlist):
    heads = [line.split() for line in netlist.read_text().splitlines() if line.startswith(".subckt")]
    assert len(heads) == 1
    return heads[0][2:]


@pytest.fixture(scope="module")
def cells(built):
    return {name: (read(gds), ports(netlist)) for name, (gds, netlist) in built.items()}


@pytest.mark.parametrize("name", sorted(POINTS))
def test_top_cell_is_named_after_point(cells, name):
    layout, _ = cells[name]
    assert layout.top_cell().name == name


@pytest.mark.parametrize("name", sorted(POINTS))
def test_labels_match_ports(cells, name):
    layout, port_list = cells[name]
    texts = [text for text, _, _ in labels(layout)]
    assert sorted(texts) == sorted(set(texts))
    assert set(texts) == set(port_list)
    assert len(port_list) == len(set(port_list))


@pytest.mark.parametrize("name", sorted(POINTS))
def test_labels_sit_on_metal(cells, name):
    layout, _ = cells[name]
    top = layout.top_cell()
    for text, number, position in labels(layout):
        assert number in METALS, text
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert not (metal & spot).is_empty(), f"{text} on {METALS[number]} has no metal under it"


@pytest.mark.parametrize("name", sorted(POINTS))
def test_only_top_cell_carries_labels(cells, name):
    layout, _ = cells[name]
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype in (kit.LABEL_DATATYPE, kit.PIN_DATATYPE):
                assert cell.shapes(index).is_empty(), f"{cell.name} {layout.get_info(index)}"
