"""Closed guard rings of contacted diffusion with Metal1 over their whole length."""

import klayout.db as db

from .. import kit
from ..checks import ParameterError, check_count, check_device, check_grid, check_size
from ..devices import FINGERS_MAX, TRACK_WIDTH, alternate, finger_devices, row
from ..route import box, cut_positions, new_layout, nm, pin, snap, track_pin
from ..spice import Subckt

KINDS = ("substrate", "nwell", "both")

RING_WIDTH = 360         # Activ and Metal1 band
CONT_PITCH = 400
WELL_ENCLOSURE = 240     # NW.e
WELL_TO_TAP = 620        # NW.f1, also clear of NW.f
PSD_ENCLOSURE = 100      # pSD.c1 is 30
INNER_MIN = 1.0
INNER_MAX = 2000.0


# what sets each side of the inside, and what to change
RING_ADVICE = {
    "width": ("inner_width", "use a smaller inner_width, or leave out the probe"),
    "height": ("inner_height", "use a smaller inner_height, or leave out the probe"),
}


def check(kind, inner_width, inner_height, probe=None):
    if kind not in KINDS:
        raise ParameterError(f"kind = {kind!r} is not one of {', '.join(KINDS)}")
    for name, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"{name} = {value!r} is not a number in um")
        if not INNER_MIN <= value <= INNER_MAX:
            raise ParameterError(f"{name} = {value} um is outside {INNER_MIN} to {INNER_MAX} um")
        check_grid(name, value)
    check_probe(kind, probe)

    # a ring alone holds no device, so only a probe is held to the reach
    if probe is not None:
        check_latch_up(db.Box(0, 0, nm(inner_width), nm(inner_height)), RING_ADVICE)


def band_boxes(inner, width):
    """The four sides of a band around inner; the bottom and top sides carry the corners."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _contacts(cell, inner, width):
    cont = nm(kit.RULES["Cnt.a"])
    half = cont // 2
    offset = width // 2
    outer = inner.enlarged(width, width)
    xs = cut_positions(outer.left + 100, outer.right - 100, cont, CONT_PITCH - cont)
    for y in (outer.bottom + offset, outer.top - offset):
        for x in xs:
            box(cell, "Cont", x - half, y - half, x + half, y + half)
    ys = cut_positions(inner.bottom + 100, inner.top - 100, cont, CONT_PITCH - cont)
    for x in (outer.left + offset, outer.right - offset):
        for y in ys:
            box(cell, "Cont", x - half, y - half, x + half, y + half)


def tap_ring(cell, inner, well):
    """One ring of taps around inner: p+ in the substrate, or n+ in an n-well that fills the ring."""
    for side in band_boxes(inner, RING_WIDTH):
        box(cell, "Activ", side.left, side.bottom, side.right, side.top)
        box(cell, "Metal1", side.left, side.bottom, side.right, side.top)
    if well:
        grown = inner.enlarged(RING_WIDTH + WELL_ENCLOSURE, RING_WIDTH + WELL_ENCLOSURE)
        box(cell, "NWell", grown.left, grown.bottom, grown.right, grown.top)
    else:
        for side in band_boxes(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE), RING_WIDTH + 2 * PSD_ENCLOSURE):
            box(cell, "pSD", side.left, side.bottom, side.right, side.top)
    _contacts(cell, inner, RING_WIDTH)


def draw(cell, kind, inner):
    """Draws the rings around inner (nm box) and returns their Metal1 bands, inner ring first."""
    if kind not in KINDS:
        raise ParameterError(f"kind = {kind!r} is not one of {', '.join(KINDS)}")
    tap_ring(cell, inner, well=kind != "substrate")
    bands = [band_boxes(inner, RING_WIDTH)]
    if kind == "both":
        grown = WELL_ENCLOSURE + WELL_TO_TAP + RING_WIDTH
        second = inner.enlarged(grown, grown)
        tap_ring(cell, second, well=False)
        bands.append(band_boxes(second, RING_WIDTH))
    return bands


def check_latch_up(inner, advice=None):
    """Every point of a device centred in the ring must lie within LU.a and LU.b of the ring's taps.

    inner is the ring's inside in nm. advice gives, for its "width" and its
    "height", the parameters that set that side and what the user can change,
    and the refusal quotes the side that decides.
    """
    reach = min(inner.width(), inner.height()) / 2 / 1000
    limit = min(kit.RULES["LU.a"], kit.RULES["LU.b"])
    if reach <= limit:
        return
    message = (f"the bulk ring of {inner.width() / 1000:.3f} x {inner.height() / 1000:.3f} um inside has its "
               f"middle {reach:.3f} um from its taps, more than the {limit} um that latch-up rules LU.a and "
               f"LU.b allow")
    if advice:
        side, other = ("width", "height") if inner.width() <= inner.height() else ("height", "width")
        smaller = "the smaller side" if inner.width() != inner.height() else f"as large as the {other}"
        setters, change = advice[side]
        message += f". The {side} is {smaller} and decides. It is set by {setters}, so {change}"
    raise ParameterError(message)


def ports(kind):
    return ["tie", "tie2"] if kind == "both" else ["tie"]


PROBE_MARGIN = 400


def check_probe(kind, probe):
    """A probe is a device in the ring whose bulk the ring ties, so that LVS has a device to compare."""
    if probe is None:
        return None
    if not isinstance(probe, dict) or set(probe) != {"device", "w", "l", "fingers"}:
        raise ParameterError(f"probe = {probe!r} needs exactly device, w, l and fingers")
    device = check_device(probe["device"])
    wanted = "sg13_hv_nmos" if kind == "substrate" else "sg13_hv_pmos"
    if probe["device"] != wanted:
        raise ParameterError(f"probe device = {probe['device']} cannot sit in a {kind} ring, which ties {wanted}")
    check_size(probe["device"], probe["w"], probe["l"])
    check_count("probe fingers", probe["fingers"], 1, FINGERS_MAX)
    return device


def layout(name, kind, inner_width, inner_height, probe=None):
    check(kind, inner_width, inner_height, probe)
    target = new_layout()
    cell = target.create_cell(name)
    inner = db.Box(0, 0, nm(inner_width), nm(inner_height))

    # probe device
    if probe:
        fingers = probe["fingers"]
        built = row(target, f"{name}_probe", probe["device"], probe["w"], probe["l"],
                    ["g"] * fingers, alternate(fingers), ["g"], ["s", "d"])
        size = built.cell.bbox()
        if size.width() + 2 * PROBE_MARGIN > inner.width() or size.height() + 2 * PROBE_MARGIN > inner.height():
            raise ParameterError(
                f"probe needs {(size.width() + 2 * PROBE_MARGIN) / 1000:.3f} x "
                f"{(size.height() + 2 * PROBE_MARGIN) / 1000:.3f} um inside the ring, "
                f"more than inner_width x inner_height = {inner_width} x {inner_height} um")
        dx = snap(inner.center().x - size.center().x)
        dy = snap(inner.center().y - size.center().y)
        cell.insert(db.CellInstArray(built.cell.cell_index(), db.Trans(dx, dy)))
        for net in ("d", "g", "s"):
            track_pin(cell, built.left + dx, built.track_y(net)[0] + dy, net, TRACK_WIDTH)

    bands = draw(cell, kind, inner)
    for sides, port in zip(bands, ports(kind)):
        pin(cell, "Metal1", sides[0], port)
    return target


def schematic(name, kind, inner_width, inner_height, probe=None):
    check(kind, inner_width, inner_height, probe)
    circuit = Subckt(name, (["d", "g", "s"] if probe else []) + ports(kind))
    if probe:
        finger_devices(circuit, probe["device"], probe["w"], probe["l"], probe["fingers"],
                       nets=("d", "g", "s", "tie"))
    return circuit
