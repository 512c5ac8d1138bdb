"""Pseudo-resistor: thick-oxide p-channel segments in series in one n-well, the ring being the well port."""

from .. import arrange
from ..checks import check_count, check_size
from ..devices import row
from ..route import new_layout, nm, pin, track_pin
from ..spice import Subckt, um
from . import guard_ring

DEVICE = "sg13_hv_pmos"
PORTS = ["a", "b", "g", "w"]
SEGMENTS_MAX = 8
GATE_TRACKS = ["g"]

# Every inner node has a track under the row, so segments set the ring's
# height as well as its width.
RING_ADVICE = {
    "width": ("l and segments", "use a shorter l or fewer segments"),
    "height": ("w and segments", "use a narrower w or fewer segments"),
}


def check(w, l, segments):
    check_size(DEVICE, w, l)
    check_count("segments", segments, 2, SEGMENTS_MAX)
    guard_ring.check_latch_up(ring_inner(w, l, segments), RING_ADVICE)


def ring_inner(w, l, segments):
    """Inner edge of the bulk ring in nm, as layout() draws it, from the sizes alone."""
    return arrange.ring_inner(DEVICE, [(w, l, segments, len(GATE_TRACKS), len(diffusion_tracks(segments)))])


def chain(segments):
    """Diffusion nets along the row: a, the inner nodes n1, n2 and so on, then b."""
    return ["a"] + [f"n{index}" for index in range(1, segments)] + ["b"]


def diffusion_tracks(segments):
    """The ends first, then the inner nodes, from the row outwards."""
    return ["a", "b"] + chain(segments)[1:-1]


def layout(name, w, l, segments):
    check(w, l, segments)
    target = new_layout()
    top = target.create_cell(name)
    diffusions = chain(segments)

    # row
    built = row(target, f"{name}_row", DEVICE, w, l, ["g"] * segments, diffusions,
                GATE_TRACKS, diffusion_tracks(segments))
    placed = arrange.stack(top, [built])

    # The row has a net named b, the ring's default bulk net, which would tie
    # the end b to the well. The ring takes w, which has no track.
    bands = arrange.bulk_ring(top, DEVICE, placed, bulk="w", advice=RING_ADVICE)

    # ports
    _, offset = placed[0]
    for net in ("a", "b", "g"):
        track_pin(top, built.left, built.track_y(net)[0] + offset, net)
    pin(top, "Metal1", bands[0][0], "w")
    return target


def schematic(name, w, l, segments):
    check(w, l, segments)
    circuit = Subckt(name, PORTS)
    diffusions = chain(segments)
    for index in range(segments):
        nets = [diffusions[index], "g", diffusions[index + 1], "w"]
        circuit.device(f"M{index}", DEVICE, nets, w=um(nm(w)), l=um(nm(l)), ng=1)
    return circuit
