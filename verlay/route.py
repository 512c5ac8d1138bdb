"""Drawing helpers. Coordinates are integer database units (1 nm)."""

import klayout.db as db

from . import kit

DBU = 0.001


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value, grid=kit.GRID):
    """Round an nm coordinate to the manufacturing grid."""
    return int(round(value / grid)) * grid


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name, datatype=None):
    number, drawing = kit.LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def box(cell, name, x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {name} box ({x0}, {y0}, {x1}, {y1})")
    shape = db.Box(x0, y0, x1, y1)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred as a group."""
    pitch = size + space
    count = max(0, (stop - start - size) // pitch + 1)
    if count == 0:
        return []
    span = size + (count - 1) * pitch
    first = snap(start + (stop - start - span) // 2 + size // 2)
    return [first + index * pitch for index in range(count)]


def cuts(cell, name, area, size, space):
    """Fill a box with square cuts; fails when not one fits."""
    xs = cut_positions(area.left, area.right, size, space)
    ys = cut_positions(area.bottom, area.top, size, space)
    if not xs or not ys:
        raise ValueError(f"no {name} fits in {area}")
    half = size // 2
    for x in xs:
        for y in ys:
            box(cell, name, x - half, y - half, x + half, y + half)
    return len(xs) * len(ys)


VIA_SIZE = {"Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190}
VIA_LAYERS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


def via(cell, name, x, y, below=(10, 50), above=(50, 10)):
    """One via at (x, y) with landing pads; enclosures are (x, y) in nm."""
    size = VIA_SIZE[name]
    half = size // 2
    box(cell, name, x - half, y - half, x + half, y + half)
    lower, upper = VIA_LAYERS[name]
    box(cell, lower, x - half - below[0], y - half - below[1], x + half + below[0], y + half + below[1])
    box(cell, upper, x - half - above[0], y - half - above[1], x + half + above[0], y + half + above[1])


def pin(cell, name, shape, text):
    """Pin shape and label of a port, on a metal layer of the top cell."""
    number, _ = kit.LAYERS[name]
    layout = cell.layout()
    cell.shapes(layout.layer(number, kit.PIN_DATATYPE)).insert(shape)
    centre = shape.center()
    cell.shapes(layout.layer(number, kit.LABEL_DATATYPE)).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def track_pin(cell, left, y, net, width=300):
    """A port at the left end of a Metal2 track centred at y."""
    pad = db.Box(left, y - width // 2, left + width, y + width // 2)
    box(cell, "Metal2", pad.left, pad.bottom, pad.right, pad.top)
    pin(cell, "Metal2", pad, net)
