"""Cascoded current mirror of one device type, in two interdigitated rows.

The mirror row holds the reference and output devices, two fingers a unit
around a shared drain, with every other diffusion on the common source. The
cascode row above repeats the unit order, and a dummy finger on the bulk
separates a reference unit from an output unit where they meet. The units
follow a palindrome, so the reference's and the output's centroids coincide.
"""

from .. import arrange
from ..checks import ParameterError, check_count, check_device, check_size
from ..devices import FINGERS_MAX, row
from ..route import new_layout, nm, pin, track_pin
from ..spice import Subckt, um
from . import guard_ring

UNITS_MAX = 16
DUMMIES_MAX = 4

MID = {"R": "mr", "O": "mo"}
DRAIN = {"R": "in", "O": "out"}

# track order of each row, from the row outwards
MIRROR_DIFFUSION_TRACKS = ["s", "mr", "mo", "b"]
CASCODE_GATE_TRACKS = ["bias", "b"]
CASCODE_DIFFUSION_TRACKS = ["mr", "mo", "in", "out", "b"]

# what sets each side of the bulk ring's inside
RING_ADVICE = {
    "width": ("l, cascode_l, reference, output and dummies", "use a shorter l or cascode_l, or fewer units or dummies"),
    "height": ("w and cascode_w", "use a narrower w or cascode_w"),
}


def ports(diode):
    return ["in", "out", "bias", "s", "b"] if diode else ["in", "out", "bias", "g", "s", "b"]


def check(device, w, l, reference, output, cascode_w, cascode_l, diode, dummies):
    check_device(device)
    check_size(device, w, l)
    try:
        check_size(device, cascode_w, cascode_l)
    except ParameterError as error:
        raise ParameterError(f"cascode_{error}") from error
    check_count("reference", reference, 1, UNITS_MAX)
    check_count("output", output, 1, UNITS_MAX)
    if not isinstance(diode, bool):
        raise ParameterError(f"diode = {diode!r} is not true or false")
    check_count("dummies", dummies, 1, DUMMIES_MAX)
    order = unit_order(reference, output)
    fingers = len(cascode_row_nets(order, dummies)[0])
    if fingers > FINGERS_MAX:
        raise ParameterError(
            f"reference = {reference}, output = {output} and dummies = {dummies} need {fingers} fingers "
            f"in the cascode row, more than {FINGERS_MAX}")

    # latch-up reach of the bulk ring
    inner = ring_inner(device, w, l, reference, output, cascode_w, cascode_l, diode, dummies)
    guard_ring.check_latch_up(inner, RING_ADVICE)


def joined(diode):
    return ["mr", "mo", "in"] if diode else ["mr", "mo"]


def ring_inner(device, w, l, reference, output, cascode_w, cascode_l, diode, dummies):
    """Inner edge of the bulk ring in nm, worked out from the sizes so that check() needs no drawing.

    The origin is the left end of the rows' Activ at the bottom of the mirror
    row, where layout() puts it.
    """
    order = unit_order(reference, output)
    mirror_fingers = len(mirror_row_nets(order, dummies, "g")[0])
    cascode_fingers = len(cascode_row_nets(order, dummies)[0])
    rows = [(w, l, mirror_fingers, 2, len(MIRROR_DIFFUSION_TRACKS)),
            (cascode_w, cascode_l, cascode_fingers, len(CASCODE_GATE_TRACKS), len(CASCODE_DIFFUSION_TRACKS))]
    return arrange.ring_inner(device, rows, len(joined(diode)))


def unit_order(reference, output):
    """Reference (R) and output (O) units along a row, a palindrome.

    Half of each count is spread evenly over the left half of the row, and
    the right half mirrors it. An odd count puts one unit in the middle. Two
    odd counts have no common centroid and are refused.
    """
    if reference % 2 and output % 2:
        raise ParameterError(
            f"reference = {reference} and output = {output} are both odd, so no unit order puts their "
            f"centroids together. Double both (2 and 2 for 1:1)")
    size = (reference + output) // 2
    count = reference // 2
    places = {(2 * index + 1) * size // (2 * count) for index in range(count)}
    half = "".join("R" if index in places else "O" for index in range(size))
    middle = "R" if reference % 2 else "O" if output % 2 else ""
    return half + middle + half[::-1]


def mirror_row_nets(order, dummies, gate):
    """Gate and diffusion nets of the mirror row: s, drain, s, drain, ..., s between the dummies."""
    gates = ["b"] * dummies + [gate] * (2 * len(order)) + ["b"] * dummies
    diffusions = ["b"] * dummies + ["s"]
    for unit in order:
        diffusions += [MID[unit], "s"]
    return gates, diffusions + ["b"] * dummies


def cascode_row_nets(order, dummies):
    """Gate and diffusion nets of the cascode row, with a bulk finger where R meets O."""
    gates = []
    diffusions = [MID[order[0]]]
    for index, unit in enumerate(order):
        if index and order[index - 1] != unit:
            gates.append("b")
            diffusions.append(MID[unit])
        gates += ["bias", "bias"]
        diffusions += [DRAIN[unit], MID[unit]]
    return ["b"] * dummies + gates + ["b"] * dummies, ["b"] * dummies + diffusions + ["b"] * dummies


def layout(name, device, w, l, reference, output, cascode_w, cascode_l, diode, dummies):
    check(device, w, l, reference, output, cascode_w, cascode_l, diode, dummies)
    target = new_layout()
    top = target.create_cell(name)
    order = unit_order(reference, output)
    gate = "in" if diode else "g"

    # rows
    gates, diffusions = mirror_row_nets(order, dummies, gate)
    mirror = row(target, f"{name}_mirror", device, w, l, gates, diffusions, [gate, "b"], MIRROR_DIFFUSION_TRACKS)
    gates, diffusions = cascode_row_nets(order, dummies)
    cascode = row(target, f"{name}_cascode", device, cascode_w, cascode_l, gates, diffusions,
                  CASCODE_GATE_TRACKS, CASCODE_DIFFUSION_TRACKS)
    placed = arrange.stack(top, [mirror, cascode])
    arrange.join(top, placed, joined(diode))
    bands = arrange.bulk_ring(top, device, placed, advice=RING_ADVICE)

    # ports
    for net in ports(diode):
        if net == "b":
            continue
        built, offset = next((built, offset) for built, offset in placed if built.track_y(net))
        track_pin(top, built.left, built.track_y(net)[0] + offset, net)
    pin(top, "Metal1", bands[0][0], "b")
    return target


def schematic(name, device, w, l, reference, output, cascode_w, cascode_l, diode, dummies):
    check(device, w, l, reference, output, cascode_w, cascode_l, diode, dummies)
    circuit = Subckt(name, ports(diode))
    order = unit_order(reference, output)
    gate = "in" if diode else "g"
    mirror = {"w": um(nm(w)), "l": um(nm(l)), "ng": 1}
    cascode = {"w": um(nm(cascode_w)), "l": um(nm(cascode_l)), "ng": 1}

    # mirror and cascode devices, two fingers a unit
    for prefix, units, mid, drain in (("R", reference, "mr", "in"), ("O", output, "mo", "out")):
        for index in range(2 * units):
            circuit.device(f"M{prefix}{index}", device, [mid, gate, "s", "b"], **mirror)
            circuit.device(f"C{prefix}{index}", device, [drain, "bias", mid, "b"], **cascode)

    # bulk fingers between reference and output cascodes
    meetings = sum(1 for left, right in zip(order, order[1:]) if left != right)
    for index in range(meetings):
        circuit.device(f"CS{index}", device, ["mr", "b", "mo", "b"], **cascode)

    # end dummies: the innermost shares the end diffusion, the rest are shorted
    for end, unit in (("l", order[0]), ("r", order[-1])):
        for position in range(dummies):
            circuit.device(f"MD{end}{position}", device, ["s" if position == 0 else "b", "b", "b", "b"], **mirror)
            circuit.device(f"CD{end}{position}", device, [MID[unit] if position == 0 else "b", "b", "b", "b"],
                           **cascode)
    return circuit
