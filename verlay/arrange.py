"""Rows of a primitive stacked in one cell, their tracks joined, and the bulk ring around them."""

import klayout.db as db

from . import kit
from .devices import PCELL_OVERHANG, TRACK_END, activ_length, row_height
from .route import box, nm, via
from .primitives import guard_ring

ROW_SPACE = 300
STRAP_PITCH = 600
STRAP_WIDTH = 300
STRAP_CLEAR = 500       # left edge of the rows to the first strap
RING_MARGIN = 400


def stack(top, rows):
    """Places built rows bottom to top and returns (row, y offset) pairs."""
    placed = []
    y = 0
    for built in rows:
        offset = y - built.bottom
        top.insert(db.CellInstArray(built.cell.cell_index(), db.Trans(0, offset)))
        placed.append((built, offset))
        y = offset + built.top + ROW_SPACE
    return placed


def join(top, placed, nets):
    """A Metal3 strap left of the rows for each net, joining all of its tracks. Returns the strap x of each net."""
    left = min(built.left for built, _ in placed)
    straps = {}
    for index, net in enumerate(nets):
        x = left - STRAP_CLEAR - index * STRAP_PITCH
        ys = []
        for built, offset in placed:
            for track in built.track_y(net):
                y = track + offset
                box(top, "Metal2", x - STRAP_WIDTH // 2, y - 150, built.left, y + 150)
                via(top, "Via2", x, y, below=(55, 50), above=(55, 50))
                ys.append(y)
        if not ys:
            raise ValueError(f"net {net} has no track to join")
        box(top, "Metal3", x - STRAP_WIDTH // 2, min(ys) - 150, x + STRAP_WIDTH // 2, max(ys) + 150)
        straps[net] = x
    return straps


def ring_inner(device, rows, straps=0):
    """Inner edge of the bulk ring in nm around rows that stack() placed, worked out from the sizes alone.

    rows holds (w, l, fingers, gate tracks, diffusion tracks) of each row,
    bottom up, and straps is the number of nets that join() strapped. The
    origin is the left end of the rows' Activ at the bottom of the lowest row.
    """
    height = sum(row_height(w, gates, diffusions) for w, _, _, gates, diffusions in rows)
    height += (len(rows) - 1) * ROW_SPACE

    overhang = PCELL_OVERHANG[device]
    track_left = nm(kit.RULES["Cnt.c"]) - TRACK_END
    left = min(track_left, -overhang)
    if straps:
        left = min(left, track_left - STRAP_CLEAR - (straps - 1) * STRAP_PITCH - STRAP_WIDTH // 2)
    right = 0
    for _, l, fingers, _, _ in rows:
        activ = activ_length(l, fingers)
        right = max(right, activ + overhang, activ - nm(kit.RULES["Cnt.c"]) + TRACK_END)
    return db.Box(left, 0, right, height).enlarged(RING_MARGIN, RING_MARGIN)


def bulk_ring(top, device, placed, bulk="b", advice=None):
    """A guard ring of the device's bulk kind around everything drawn so far, tied to each bulk track.

    advice goes to guard_ring.check_latch_up. Returns the ring's Metal1
    bands, inner ring first.
    """
    inner = top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    guard_ring.check_latch_up(inner, advice)
    kind = "nwell" if kit.DEVICES[device]["well"] else "substrate"
    bands = guard_ring.draw(top, kind, inner)
    ring_left = inner.left - guard_ring.RING_WIDTH // 2
    ring_right = inner.right + guard_ring.RING_WIDTH // 2
    for built, offset in placed:
        for track in built.track_y(bulk):
            y = track + offset
            box(top, "Metal2", ring_left - 150, y - 150, ring_right + 150, y + 150)
            via(top, "Via1", ring_left, y, below=(50, 10), above=(50, 55))
            via(top, "Via1", ring_right, y, below=(50, 10), above=(50, 55))
    return bands
