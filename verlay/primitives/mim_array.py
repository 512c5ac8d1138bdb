"""Array of equal cap_cmim units in parallel, with an optional ring of shorted dummy units.

Every unit is the kit's cmim PCell. One Metal5 sheet under the whole array is
the bottom plate of all units, and TopMetal1 straps join the top plates of
neighbouring active units. The dummy units share a TopMetal1 ring that drops
onto the Metal5 sheet through TopVia1 outside the MIM, so they sit on the
bottom net.
"""

import math

import klayout.db as db

from .. import kit
from ..checks import ParameterError, check_count, check_grid
from ..route import box, cut_positions, layer, new_layout, nm, pin, snap
from ..spice import Subckt, um

PORTS = ["top", "bottom"]

# A square unit must meet both the width rule MIM.a and the area rule MIM.f,
# and MIM.f is the tighter one: 1.14 um squared is 1.2996 um2.
UNIT_MIN = max(kit.RULES["MIM.a"], math.ceil(math.sqrt(kit.RULES["MIM.f"]) * 1000 / kit.GRID) * kit.GRID / 1000)
UNIT_MAX = math.sqrt(kit.RULES["MIM.g"])
COUNT_MAX = 16
AREA_MAX = kit.RULES["MIM.gR"]

# array geometry, nm
SPACE = 2000            # MIM to MIM, every neighbour alike, unless the straps need more
STRAP = 2000            # TopMetal1 strap between active units
DUMMY_OVERHANG = 100    # dummy TopMetal1 ring beyond the dummy MIMs, towards the active units
MARGIN = 1500           # Metal5 and dummy TopMetal1 beyond the outer dummy MIMs
VIA_GAP = 600           # shorting TopVia1 to the dummy MIM edge
VIA_SPACE = 840


def check(unit, rows, columns, dummies):
    if not isinstance(unit, (int, float)) or isinstance(unit, bool):
        raise ParameterError(f"unit = {unit!r} is not a number in um")
    if not UNIT_MIN <= unit <= UNIT_MAX:
        raise ParameterError(f"unit = {unit} um is outside {UNIT_MIN:g} to {UNIT_MAX:g} um (MIM.f and MIM.g)")
    check_grid("unit", unit)
    check_count("rows", rows, 1, COUNT_MAX)
    check_count("columns", columns, 1, COUNT_MAX)
    if not isinstance(dummies, bool):
        raise ParameterError(f"dummies = {dummies!r} is not true or false")

    # total MIM, dummies included
    units = len(positions(rows, columns, dummies))
    area = units * nm(unit) ** 2
    if area > round(AREA_MAX * 1e6):
        ring = f" and their dummy ring ({units} units)" if dummies else ""
        raise ParameterError(
            f"{rows} x {columns} units of {unit} um{ring} hold {area / 1e6:.2f} um2 of MIM, "
            f"more than the {AREA_MAX:g} um2 that MIM.gR allows in one layout")


def positions(rows, columns, dummies):
    """(row, column, is_dummy) of every unit, bottom left first."""
    ring = 1 if dummies else 0
    found = []
    for row in range(rows + 2 * ring):
        for column in range(columns + 2 * ring):
            inside = ring <= row < rows + ring and ring <= column < columns + ring
            found.append((row, column, not inside))
    return found


def space(unit_nm):
    """MIM to MIM. Below 1.64 um units the square holes that the straps leave must still meet TM1.b."""
    return max(SPACE, nm(kit.RULES["TM1.b"]) + STRAP - unit_nm)


def unit_box(unit_nm, row, column):
    pitch = unit_nm + space(unit_nm)
    return db.Box(column * pitch, row * pitch, column * pitch + unit_nm, row * pitch + unit_nm)


def _unit_cell(layout, name, unit_nm):
    """The kit's cmim PCell as a static cell, with its MIM at the origin."""
    lib = kit.library()
    size = f"{unit_nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"
    pcell_index = layout.add_pcell_variant(lib, lib.layout().pcell_id("cmim"), {"w": size, "l": size})
    static_index = layout.convert_cell_to_static(pcell_index)
    cell = layout.cell(static_index)
    cell.name = f"{name}_cmim"
    if pcell_index != static_index:
        layout.delete_cell(pcell_index)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (kit.PIN_DATATYPE, kit.LABEL_DATATYPE):
            cell.shapes(index).clear()

    mim = db.Region(cell.shapes(layer(layout, "MIM")))
    if mim.count() != 1 or mim.bbox() != db.Box(0, 0, unit_nm, unit_nm):
        raise RuntimeError(f"{name}: cmim PCell drew MIM {mim.bbox()} for a {size} unit")
    return cell


def _shorting_vias(cell, outer):
    """TopVia1 in the margin around outer, the dummy MIMs' bounding box."""
    size = nm(kit.RULES["TV1.a"])
    half = size // 2
    offset = VIA_GAP + half
    for x in cut_positions(outer.left, outer.right, size, VIA_SPACE):
        for y in (outer.bottom - offset, outer.top + offset):
            box(cell, "TopVia1", x - half, y - half, x + half, y + half)
    for y in cut_positions(outer.bottom, outer.top, size, VIA_SPACE):
        for x in (outer.left - offset, outer.right + offset):
            box(cell, "TopVia1", x - half, y - half, x + half, y + half)


def layout(name, unit, rows, columns, dummies):
    check(unit, rows, columns, dummies)
    target = new_layout()
    top = target.create_cell(name)
    unit_nm = nm(unit)
    ring = 1 if dummies else 0

    # units
    cell = _unit_cell(target, name, unit_nm)
    for row, column, _ in positions(rows, columns, dummies):
        place = unit_box(unit_nm, row, column)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(place.left, place.bottom)))

    outer = unit_box(unit_nm, 0, 0) + unit_box(unit_nm, rows + 2 * ring - 1, columns + 2 * ring - 1)
    active = unit_box(unit_nm, ring, ring) + unit_box(unit_nm, rows + ring - 1, columns + ring - 1)

    # bottom plate
    bottom = outer.enlarged(MARGIN if dummies else nm(kit.RULES["MIM.c"]))
    box(top, "Metal5", bottom.left, bottom.bottom, bottom.right, bottom.top)

    # top plate straps, centre to centre
    half = STRAP // 2

    def centre(row, column):
        middle = unit_box(unit_nm, row, column).center()
        return snap(middle.x), snap(middle.y)

    # The PCell's TopMetal1 pad is narrower than TM1.a on units below about
    # 1.5 um, so every active unit also gets a square of strap width.
    for row in range(ring, rows + ring):
        for column in range(ring, columns + ring):
            x, y = centre(row, column)
            box(top, "TopMetal1", x - half, y - half, x + half, y + half)
            if column + 1 < columns + ring:
                box(top, "TopMetal1", x, y - half, centre(row, column + 1)[0], y + half)
            if row + 1 < rows + ring:
                box(top, "TopMetal1", x - half, y, x + half, centre(row + 1, column)[1])

    # dummy ring, shorted to the bottom plate
    if dummies:
        band = db.Region(outer.enlarged(MARGIN)) - db.Region(active.enlarged(space(unit_nm) - DUMMY_OVERHANG))
        top.shapes(layer(target, "TopMetal1")).insert(band)
        _shorting_vias(top, outer)

    # ports on the first active unit's pad and the left margin of the bottom plate
    pad = cell.bbox_per_layer(layer(target, "TopMetal1")).moved(active.left, active.bottom)
    pin(top, "TopMetal1", pad, "top")
    pin(top, "Metal5", db.Box(bottom.left, bottom.bottom, outer.left, bottom.top), "bottom")
    return target


def schematic(name, unit, rows, columns, dummies):
    check(unit, rows, columns, dummies)
    circuit = Subckt(name, PORTS)
    size = um(nm(unit))
    for row, column, dummy in positions(rows, columns, dummies):
        nets = ["bottom", "bottom"] if dummy else ["top", "bottom"]
        prefix = "CD" if dummy else "C"
        circuit.device(f"{prefix}{row}_{column}", "cap_cmim", nets, w=size, l=size)
    return circuit
