"""Thick-oxide MOS rows built on the kit's pmosHV and nmosHV PCells.

The PCell draws the fingers, their diffusion contacts and the well, but leaves
each gate as a bare GatPoly stripe. A row adds a contacted head to every
gate, takes every gate and diffusion to horizontal Metal2 tracks (gates above
the row, diffusions below it), and names each track after its net.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .checks import ParameterError, check_count, check_device, check_size
from .route import box, cut_positions, nm, snap, via
from .spice import um


FINGERS_MAX = 64

# row geometry, nm
HEAD_GAP = 230          # gate contact above the active edge (Cnt.e plus margin)
TRACK_WIDTH = 300
TRACK_PITCH = 600
TRACK_CLEAR = 250       # poly end or head to the first track
TRACK_END = 200         # tracks run this far past the outer contact stripes
STUB_WIDTH = 210        # Metal1 under a Via1: 190 plus V1.c on each side

# PCell's ThickGateOx (TGO.a) or NWell (NW.c1) past Activ, nm
PCELL_OVERHANG = {"sg13_hv_nmos": 270, "sg13_hv_pmos": 620}


@dataclass
class Row:
    cell: db.Cell
    device: str
    w: int
    l: int
    gate_nets: list
    diffusion_nets: list
    gates: list = field(default_factory=list)             # GatPoly box of each finger
    stripes: list = field(default_factory=list)           # Metal1 contact stripe of each diffusion
    gate_tracks: dict = field(default_factory=dict)       # net: y of the track centre
    diffusion_tracks: dict = field(default_factory=dict)
    left: int = 0
    right: int = 0
    bottom: int = 0
    top: int = 0

    def track_y(self, net):
        """Every track of a net in this row."""
        return [tracks[net] for tracks in (self.gate_tracks, self.diffusion_tracks) if net in tracks]


def _pcell_geometry(layout, pcell):
    """Gate stripes and diffusion contact stripes of a PCell instance, left to right."""
    gates = []
    stripes = []
    poly = layout.layer(*kit.LAYERS["GatPoly"])
    metal = layout.layer(*kit.LAYERS["Metal1"])
    for shape in pcell.shapes(poly).each():
        gates.append(shape.bbox())
    for shape in pcell.shapes(metal).each():
        stripes.append(shape.bbox())
    return sorted(gates, key=lambda b: b.left), sorted(stripes, key=lambda b: b.left)


def _clean_pcell(layout, pcell):
    """Drop the PCell's own pin shapes; ports are labelled in the top cell only."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == kit.PIN_DATATYPE:
            pcell.shapes(index).clear()


def row(layout, name, device, w, l, gate_nets, diffusion_nets, gate_order, diffusion_order):
    """A row of fingers on one active area.

    w and l are one finger's width and length in um. gate_nets has a net per
    finger, diffusion_nets one per diffusion (one more than the fingers).
    gate_order and diffusion_order give the tracks from the row outwards.
    """
    limits = check_device(device)
    check_size(device, w, l)
    fingers = len(gate_nets)
    check_count("fingers", fingers, 1, FINGERS_MAX)
    if len(diffusion_nets) != fingers + 1:
        raise ParameterError(f"diffusion nets: {len(diffusion_nets)} given for {fingers} fingers, need {fingers + 1}")
    for nets, order, what in ((gate_nets, gate_order, "gate"), (diffusion_nets, diffusion_order, "diffusion")):
        missing = set(nets) - set(order)
        if missing:
            raise ParameterError(f"{what} nets without a track: {', '.join(sorted(missing))}")

    lib = kit.library()
    cell = layout.create_cell(name)
    pcell_index = layout.add_pcell_variant(
        lib, lib.layout().pcell_id(limits["pcell"]),
        {"w": f"{w * fingers:.3f}u", "l": f"{l:.3f}u", "ng": fingers})
    pcell = layout.cell(pcell_index)
    static_index = layout.convert_cell_to_static(pcell_index)
    static = layout.cell(static_index)
    static.name = f"{name}_{limits['pcell']}"
    _clean_pcell(layout, static)
    cell.insert(db.CellInstArray(static_index, db.Trans()))
    if pcell_index != static_index:
        layout.delete_cell(pcell_index)

    gates, stripes = _pcell_geometry(layout, static)
    if len(gates) != fingers or len(stripes) != fingers + 1:
        raise RuntimeError(f"{name}: PCell drew {len(gates)} gates and {len(stripes)} contact stripes for {fingers} fingers")
    width = nm(w)
    result = Row(cell, device, width, nm(l), list(gate_nets), list(diffusion_nets), gates, stripes)

    # gate heads
    cont = nm(kit.RULES["Cnt.a"])
    cont_space = nm(kit.RULES["Cnt.b"])
    enclosure = nm(kit.RULES["Cnt.d"])
    head_bottom = width + HEAD_GAP
    head_top = head_bottom + cont
    poly_top = head_top + enclosure
    first_gate_track = poly_top + TRACK_CLEAR + TRACK_WIDTH // 2
    for index, net in enumerate(gate_order):
        result.gate_tracks[net] = first_gate_track + index * TRACK_PITCH

    for gate, net in zip(gates, gate_nets):
        box(cell, "GatPoly", gate.left, gate.top - 10, gate.right, poly_top)
        xs = cut_positions(gate.left + enclosure, gate.right - enclosure, cont, cont_space)
        for x in xs:
            box(cell, "Cont", x - cont // 2, head_bottom, x + cont // 2, head_top)
        pad_left = min(xs) - cont // 2 - 50
        pad_right = max(xs) + cont // 2 + 50
        box(cell, "Metal1", pad_left, head_bottom - 50, pad_right, head_top + 50)
        centre = snap((gate.left + gate.right) // 2)
        track = result.gate_tracks[net]
        box(cell, "Metal1", centre - STUB_WIDTH // 2, head_bottom - 50, centre + STUB_WIDTH // 2, track + 145)
        via(cell, "Via1", centre, track)

    # diffusion stubs
    poly_bottom = min(gate.bottom for gate in gates)
    first_diffusion_track = poly_bottom - TRACK_CLEAR - TRACK_WIDTH // 2
    for index, net in enumerate(diffusion_order):
        result.diffusion_tracks[net] = first_diffusion_track - index * TRACK_PITCH

    for stripe, net in zip(stripes, diffusion_nets):
        centre = snap((stripe.left + stripe.right) // 2)
        track = result.diffusion_tracks[net]
        box(cell, "Metal1", centre - STUB_WIDTH // 2, track - 145, centre + STUB_WIDTH // 2, stripe.top)
        via(cell, "Via1", centre, track)

    # tracks
    result.left = stripes[0].left - TRACK_END
    result.right = stripes[-1].right + TRACK_END
    for y in list(result.gate_tracks.values()) + list(result.diffusion_tracks.values()):
        box(cell, "Metal2", result.left, y - TRACK_WIDTH // 2, result.right, y + TRACK_WIDTH // 2)
    result.top = max(result.gate_tracks.values()) + TRACK_WIDTH // 2
    result.bottom = min(result.diffusion_tracks.values()) - TRACK_WIDTH // 2
    return result


def row_height(w, gate_tracks, diffusion_tracks):
    """A row from its bottom diffusion track to its top gate track in nm, as row() draws it."""
    above = HEAD_GAP + nm(kit.RULES["Cnt.a"]) + nm(kit.RULES["Cnt.d"]) + TRACK_CLEAR
    below = nm(kit.RULES["Gat.c"]) + TRACK_CLEAR
    tracks = (gate_tracks - 1 + diffusion_tracks - 1) * TRACK_PITCH + 2 * TRACK_WIDTH
    return nm(w) + above + below + tracks


def activ_length(l, fingers):
    """Activ of the kit's PCell in nm: a contact stripe, then a gate and a stripe for every finger."""
    contact = nm(kit.RULES["Cnt.a"])
    pitch = nm(l) + contact + 2 * nm(kit.RULES["Cnt.f"])
    return fingers * pitch + contact + 2 * nm(kit.RULES["Cnt.c"])


def alternate(fingers):
    """Diffusion nets of a plain device: source, drain, source and so on."""
    return ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]


def finger_devices(subckt, device, w, l, fingers, nets=("d", "g", "s", "b"), prefix="M"):
    """One device instance a finger, all on the same nets."""
    check_size(device, w, l)
    check_count("fingers", fingers, 1, FINGERS_MAX)
    for index in range(fingers):
        subckt.device(f"{prefix}{index}", device, list(nets), w=um(nm(w)), l=um(nm(l)), ng=1)
