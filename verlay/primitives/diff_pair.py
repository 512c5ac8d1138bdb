"""Common-centroid differential pair with dummies, in a guard ring that ties its bulk.

Fingers of the two sides follow ABBA along a row, so every drain diffusion is
shared by two fingers of one side and every other diffusion is the common
source. Four or more fingers a side go into two rows, the upper one with A and
B exchanged, which crosses the pair. Dummy gates and their outer diffusions
sit on the bulk.
"""

from .. import arrange
from ..checks import check_count, check_device, check_size
from ..devices import row
from ..route import new_layout, nm, pin, track_pin
from ..spice import Subckt, um
from . import guard_ring

PORTS = ["d1", "d2", "g1", "g2", "s", "b"]
FINGERS_MAX = 32
DUMMIES_MAX = 8

# tracks of every row, from the row outwards, and the nets strapped across two rows
GATE_TRACKS = ["g1", "g2", "b"]
DIFFUSION_TRACKS = ["s", "d1", "d2", "b"]
SIGNAL_NETS = ["g1", "g2", "s", "d1", "d2"]


def check(device, w, l, fingers, dummies):
    check_device(device)
    check_size(device, w, l)
    check_count("fingers", fingers, 2, FINGERS_MAX, even=True)
    check_count("dummies", dummies, 1, DUMMIES_MAX)
    guard_ring.check_latch_up(ring_inner(device, w, l, fingers, dummies), ring_advice(fingers))


def ring_inner(device, w, l, fingers, dummies):
    """Inner edge of the bulk ring in nm, as layout() draws it, from the sizes alone."""
    patterns = row_patterns(fingers)
    rows = [(w, l, len(pattern) + 2 * dummies, len(GATE_TRACKS), len(DIFFUSION_TRACKS)) for pattern in patterns]
    straps = len(SIGNAL_NETS) if len(rows) > 1 else 0
    return arrange.ring_inner(device, rows, straps)


def ring_advice(fingers):
    """What sets each side of the ring's inside, for the latch-up refusal."""
    if fingers == 2:
        height = ("w", "use a narrower w")
    else:
        height = ("w and fingers (4 or more a side take two rows)", "use a narrower w, or 2 fingers a side in one row")
    return {"width": ("l, fingers and dummies", "use a shorter l, or fewer fingers or dummies"), "height": height}


def row_patterns(fingers):
    """Side of each finger, row by row."""
    if fingers == 2:
        return ["ABBA"]
    unit = "ABBA"
    first = "".join(unit[index % 4] for index in range(fingers))
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second]


def row_nets(pattern, dummies):
    gate = {"A": "g1", "B": "g2"}
    drain = {"A": "d1", "B": "d2"}
    gates = ["b"] * dummies + [gate[side] for side in pattern] + ["b"] * dummies
    diffusions = [drain[pattern[0]]]
    for index in range(1, len(pattern) + 1):
        diffusions.append("s" if index % 2 else drain[pattern[index - 1]])
    return gates, ["b"] * dummies + diffusions + ["b"] * dummies


def layout(name, device, w, l, fingers, dummies):
    check(device, w, l, fingers, dummies)
    target = new_layout()
    top = target.create_cell(name)

    # rows
    rows = []
    for index, pattern in enumerate(row_patterns(fingers)):
        gates, diffusions = row_nets(pattern, dummies)
        built = row(target, f"{name}_row{index}", device, w, l, gates, diffusions, GATE_TRACKS, DIFFUSION_TRACKS)
        rows.append(built)
    placed = arrange.stack(top, rows)
    if len(placed) > 1:
        arrange.join(top, placed, SIGNAL_NETS)
    bands = arrange.bulk_ring(top, device, placed, advice=ring_advice(fingers))

    # ports
    first, offset = placed[0]
    for net in SIGNAL_NETS:
        track_pin(top, first.left, first.track_y(net)[0] + offset, net)
    pin(top, "Metal1", bands[0][0], "b")
    return target


def schematic(name, device, w, l, fingers, dummies):
    check(device, w, l, fingers, dummies)
    circuit = Subckt(name, PORTS)
    size = {"w": um(nm(w)), "l": um(nm(l)), "ng": 1}
    rows = 1 if fingers == 2 else 2
    per_row = fingers // rows

    # pair
    for side, (drain, gate) in enumerate((("d1", "g1"), ("d2", "g2")), start=1):
        for index in range(fingers):
            circuit.device(f"M{side}_{index}", device, [drain, gate, "s", "b"], **size)

    # dummies: the one next to the pair shares the end drain, the rest are shorted
    for index in range(rows):
        left_drain = "d1" if index == 0 else "d2"
        same = per_row % 2 == 0 if rows == 2 else True
        right_drain = left_drain if same else ("d2" if left_drain == "d1" else "d1")
        for end, drain in (("l", left_drain), ("r", right_drain)):
            for position in range(dummies):
                net = drain if position == 0 else "b"
                circuit.device(f"MD{index}{end}{position}", device, [net, "b", "b", "b"], **size)
    return circuit
