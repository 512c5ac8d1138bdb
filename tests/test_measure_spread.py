import math
import subprocess
import sys

import pytest

from verlay.measure import spread
from verlay.measure.table import MeasureError

from conftest import ROOT

SLOT = 3.125e-6
# levels of rows 1 to 4, worked by hand: mean 2.0 V, deviations +-0.1 and +-0.3 V
LEVELS = [2.1, 1.9, 2.3, 1.7]
MEAN = 2.0
SIGMA = math.sqrt((0.01 + 0.01 + 0.09 + 0.09) / 3)


def frame(levels=LEVELS, slot=SLOT, end=None, points=40, garble=None, first=5.0):
    """wrdata text of a frame whose output settles to each slot's level over the first half of the slot.

    Slot 0 holds row 0 at first, which is not judged; rows 1 onwards take levels.
    """
    rows = len(levels) + 1
    end = rows * slot if end is None else end
    lines = [" time out_v slot_s rows"]
    previous = first
    for row, level in enumerate([first, *levels]):
        for step in range(points):
            moment = row * slot + step * slot / points
            if moment >= end:
                break
            fraction = min(1.0, 2 * step / points)
            value = previous + fraction * (level - previous)
            lines.append(f" {moment:.9e} {value:.9e} {slot:.9e} {rows}")
        previous = level
        if moment >= end:
            break
    lines.append(f" {end:.9e} {previous:.9e} {slot:.9e} {rows}")
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble, 1)
    return text


def figures(tmp_path, text):
    (tmp_path / "spread.txt").write_text(text)
    return spread.measure(tmp_path)


def test_frame_by_hand(tmp_path):
    found = figures(tmp_path, frame())
    assert found["vout_mean_v"] == pytest.approx(MEAN, abs=1e-9)
    assert found["vout_sigma_v"] == pytest.approx(SIGMA, rel=1e-6)
    assert found["vout_variance_v2"] == pytest.approx(SIGMA ** 2, rel=1e-6)
    assert found["vout_least_v"] == pytest.approx(1.7)
    assert found["vout_greatest_v"] == pytest.approx(2.3)


def test_value_taken_at_the_end_of_the_slot(tmp_path):
    # the last point of each slot is the row's level; its start still holds the row before
    found = figures(tmp_path, frame(levels=[1.0, 3.0]))
    assert found["vout_least_v"] == pytest.approx(1.0)
    assert found["vout_greatest_v"] == pytest.approx(3.0)


def test_row_0_at_the_operating_point_left_out(tmp_path):
    # slot 0 at 5 V is not judged
    found = figures(tmp_path, frame(levels=[1.0, 3.0], first=5.0))
    assert found["vout_least_v"] == pytest.approx(1.0)
    assert found["vout_greatest_v"] == pytest.approx(3.0)


@pytest.mark.parametrize("levels", [[1.0, 3.0], [3.0, 1.0]])
def test_least_and_greatest_in_both_orders(tmp_path, levels):
    found = figures(tmp_path, frame(levels=levels))
    assert (found["vout_least_v"], found["vout_greatest_v"]) == (pytest.approx(1.0), pytest.approx(3.0))


def test_one_level_gives_no_spread(tmp_path):
    assert figures(tmp_path, frame(levels=[2.0] * 15))["vout_sigma_v"] == pytest.approx(0, abs=1e-12)


# a frame that cannot be read fails

def test_run_short_of_the_last_slot_fails(tmp_path):
    with pytest.raises(MeasureError, match="the run covers"):
        figures(tmp_path, frame(end=4.5 * SLOT))


@pytest.mark.parametrize("garble, message", [
    ((" rows\n", " count\n"), "no column rows"),
    ((" 5\n", " 5x\n"), ":2:"),
    ((" 5\n", " nan\n"), "not finite"),
    ((" 5\n", "\n"), "values under"),
])
def test_garbled_frame_fails(tmp_path, garble, message):
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, frame(garble=garble))


def test_slot_that_changes_fails(tmp_path):
    text = frame()
    lines = text.splitlines()
    lines[5] = lines[5].replace(f"{SLOT:.9e}", f"{2 * SLOT:.9e}")
    with pytest.raises(MeasureError, match="slot_s is not constant"):
        figures(tmp_path, "\n".join(lines) + "\n")


def test_one_judged_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="make no frame"):
        figures(tmp_path, frame(levels=[2.0]))


def test_time_that_does_not_rise_fails(tmp_path):
    lines = frame().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(MeasureError, match="time does not rise"):
        figures(tmp_path, "\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "verlay.measure.spread", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "spread.txt" in result.stderr
    assert result.stdout == ""
