from collections import Counter
from fractions import Fraction

import pytest

from verlay.primitives import diff_pair

SWAP = str.maketrans("AB", "BA")
FINGERS = [2, 4, 6, 8, 10, 32]


def mean(pattern, side):
    places = [index for index, letter in enumerate(pattern) if letter == side]
    return Fraction(sum(places), len(places))


def pair_devices(gates, diffusions):
    """(source and drain nets, gate net) of every finger in a row, side by side."""
    return [(tuple(sorted(diffusions[index:index + 2])), gate) for index, gate in enumerate(gates)]


def schematic_devices(circuit):
    devices = []
    for line in circuit.lines:
        drain, gate, source, _ = line.split()[1:5]
        devices.append((tuple(sorted((drain, source))), gate))
    return devices


# row patterns

def test_two_fingers_make_one_abba_row():
    assert diff_pair.row_patterns(2) == ["ABBA"]


@pytest.mark.parametrize("fingers", [4, 6, 8])
def test_more_fingers_make_two_crossed_rows(fingers):
    first, second = diff_pair.row_patterns(fingers)
    assert first.startswith("ABBA")
    assert second == first.translate(SWAP)


@pytest.mark.parametrize("fingers", FINGERS)
def test_both_sides_get_all_their_fingers(fingers):
    patterns = diff_pair.row_patterns(fingers)
    assert all(pattern.count("A") == pattern.count("B") for pattern in patterns)
    assert sum(pattern.count("A") for pattern in patterns) == fingers
    assert set("".join(patterns)) == {"A", "B"}


@pytest.mark.parametrize("fingers", [2, 4, 8, 32])
def test_row_with_even_fingers_a_side_is_common_centroid(fingers):
    for pattern in diff_pair.row_patterns(fingers):
        assert mean(pattern, "A") == mean(pattern, "B"), pattern


@pytest.mark.parametrize("fingers", FINGERS)
def test_rows_together_are_common_centroid(fingers):
    patterns = diff_pair.row_patterns(fingers)
    joined = "".join(patterns)
    width = len(patterns[0])
    assert all(len(pattern) == width for pattern in patterns)

    # a row of 3 A and 3 B cannot balance alone, so the crossed row above must
    column = {side: [index % width for index, letter in enumerate(joined) if letter == side] for side in "AB"}
    assert sum(column["A"]) == sum(column["B"])


# row nets

@pytest.mark.parametrize("pattern, dummies, gates, diffusions", [
    ("ABBA", 1, "b g1 g2 g2 g1 b", "b d1 s d2 s d1 b"),
    ("BAAB", 1, "b g2 g1 g1 g2 b", "b d2 s d1 s d2 b"),
    ("ABBAAB", 2, "b b g1 g2 g2 g1 g1 g2 b b", "b b d1 s d2 s d1 s d2 b b"),
    ("BAABBA", 1, "b g2 g1 g1 g2 g2 g1 b", "b d2 s d1 s d2 s d1 b"),
])
def test_row_nets_of_known_rows(pattern, dummies, gates, diffusions):
    assert diff_pair.row_nets(pattern, dummies) == (gates.split(), diffusions.split())


@pytest.mark.parametrize("fingers", FINGERS)
@pytest.mark.parametrize("dummies", [1, 3])
def test_each_drain_is_shared_by_one_side_only(fingers, dummies):
    drain = {"A": "d1", "B": "d2"}
    for pattern in diff_pair.row_patterns(fingers):
        _, diffusions = diff_pair.row_nets(pattern, dummies)
        inner = diffusions[dummies:len(diffusions) - dummies]
        assert len(inner) == len(pattern) + 1
        for index, net in enumerate(inner):
            neighbours = pattern[max(index - 1, 0):index + 1]
            if net != "s":
                assert {drain[side] for side in neighbours} == {net}, (pattern, index)


@pytest.mark.parametrize("fingers", FINGERS)
def test_sources_alternate_with_drains(fingers):
    for pattern in diff_pair.row_patterns(fingers):
        _, diffusions = diff_pair.row_nets(pattern, 1)
        inner = diffusions[1:-1]
        assert inner[1::2] == ["s"] * (len(inner) // 2)
        assert "s" not in inner[0::2]


@pytest.mark.parametrize("dummies", [1, 2, 8])
def test_dummies_sit_on_bulk_at_both_ends(dummies):
    gates, diffusions = diff_pair.row_nets("ABBA", dummies)
    assert gates[:dummies] == gates[-dummies:] == ["b"] * dummies
    assert diffusions[:dummies] == diffusions[-dummies:] == ["b"] * dummies
    assert len(diffusions) == len(gates) + 1


# schematic against the rows

@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
@pytest.mark.parametrize("dummies", [1, 2])
def test_schematic_has_the_devices_the_rows_draw(fingers, dummies):
    drawn = []
    for pattern in diff_pair.row_patterns(fingers):
        drawn += pair_devices(*diff_pair.row_nets(pattern, dummies))
    circuit = diff_pair.schematic("dp", "sg13_hv_nmos", 1.0, 1.0, fingers, dummies)
    assert Counter(schematic_devices(circuit)) == Counter(drawn)
