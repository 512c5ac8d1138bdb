"""Common-centroid differential pair with dummies, in a guard ring that ties its bulk.

Fingers of the two sides follow ABBA along a row, so every drain diffusion is
shared by two fingers of one side and every other diffusion is the common
source. Four or more fingers a side go into two rows, the upper one with A and
B exchanged, which crosses the pair. Dummy gates and their outer diffusions
sit on the bulk.
"""

import klayout.db as db

from .. import kit
from ..checks import check_count, check_device, check_size
from ..devices import row
from ..route import box, new_layout, nm, pin, track_pin, via
from ..spice import Subckt, um
from . import guard_ring

PORTS = ["d1", "d2", "g1", "g2", "s", "b"]
FINGERS_MAX = 32
DUMMIES_MAX = 8

ROW_SPACE = 300
STRAP_PITCH = 600
STRAP_WIDTH = 300
RING_MARGIN = 400


def check(device, w, l, fingers, dummies):
    check_device(device)
    check_size(device, w, l)
    check_count("fingers", fingers, 2, FINGERS_MAX, even=True)
    check_count("dummies", dummies, 1, DUMMIES_MAX)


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
    gate_order = ["g1", "g2", "b"]
    diffusion_order = ["s", "d1", "d2", "b"]

    # rows
    rows = []
    y = 0
    for index, pattern in enumerate(row_patterns(fingers)):
        gates, diffusions = row_nets(pattern, dummies)
        built = row(target, f"{name}_row{index}", device, w, l, gates, diffusions, gate_order, diffusion_order)
        offset = y - built.bottom
        top.insert(db.CellInstArray(built.cell.cell_index(), db.Trans(0, offset)))
        rows.append((built, offset))
        y = offset + built.top + ROW_SPACE
    left = rows[0][0].left
    right = rows[0][0].right

    # straps joining the rows
    signal_nets = ["g1", "g2", "s", "d1", "d2"]
    strap_x = {}
    if len(rows) > 1:
        for index, net in enumerate(signal_nets):
            x = left - 500 - index * STRAP_PITCH
            strap_x[net] = x
            ys = [track + offset for built, offset in rows for track in built.track_y(net)]
            for track in ys:
                box(top, "Metal2", x - STRAP_WIDTH // 2, track - 150, left, track + 150)
                via(top, "Via2", x, track, below=(55, 50), above=(55, 50))
            box(top, "Metal3", x - STRAP_WIDTH // 2, min(ys) - 150, x + STRAP_WIDTH // 2, max(ys) + 150)

    # bulk ring
    content = top.bbox()
    inner = content.enlarged(RING_MARGIN, RING_MARGIN)
    guard_ring.check_latch_up(inner)
    kind = "nwell" if kit.DEVICES[device]["well"] else "substrate"
    bands = guard_ring.draw(top, kind, inner)
    ring_left = inner.left - guard_ring.RING_WIDTH // 2
    ring_right = inner.right + guard_ring.RING_WIDTH // 2
    for built, offset in rows:
        for track in built.track_y("b"):
            box(top, "Metal2", ring_left - 150, track + offset - 150, ring_right + 150, track + offset + 150)
            via(top, "Via1", ring_left, track + offset, below=(50, 10), above=(50, 55))
            via(top, "Via1", ring_right, track + offset, below=(50, 10), above=(50, 55))

    # ports
    first, offset = rows[0]
    for net in signal_nets:
        track_pin(top, left, first.track_y(net)[0] + offset, net)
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
