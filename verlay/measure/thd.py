"""Total harmonic distortion of the output: python3 -m verlay.measure.thd [FOLDER]

Reads thd.txt, the deck's wrdata of time and out_v, and prints thd_pct over
harmonics 2 to 9 and h1_mv, the fundamental's amplitude, from the last four
periods of 1 kHz (1 to 5 ms) resampled onto a uniform grid, less any
straight-line drift."""

import math
import sys
from pathlib import Path

from . import table
from .table import MeasureError

FILE = "thd.txt"
FUNDAMENTAL_HZ = 1e3
PERIODS = 4
START_S = 1e-3
STOP_S = START_S + PERIODS / FUNDAMENTAL_HZ
POINTS = 4096
HARMONICS = range(2, 10)

# ngspice writes the stop time to 16 digits, which may fall a hair short of 5 ms
COVER_TOLERANCE_S = 1e-12


def resample(times, values, start, stop, count):
    """values linearly interpolated at count points from start, spaced (stop - start) / count."""
    step = (stop - start) / count
    grid = []
    index = 0
    for point in range(count):
        at = start + point * step
        while times[index + 1] < at:
            index += 1
        before, after = times[index], times[index + 1]
        fraction = (at - before) / (after - before)
        grid.append(values[index] + fraction * (values[index + 1] - values[index]))
    return grid


def detrended(samples, periods):
    """samples less the straight line through the means of the first and the last period.

    The gate of M1 is held in the transient by a fixed current only, so the
    solver's rounding on that node (tens of fA) integrates into a ramp of up to
    a few mV/ms at out. A ramp leaks into every bin, falling as 1/n, so we
    remove it. A whole period's mean holds no harmonic, so the line takes
    nothing from the signal.
    """
    span = len(samples) // periods
    first = sum(samples[:span]) / span
    last = sum(samples[-span:]) / span
    slope = (last - first) / ((periods - 1) * span)
    middle = (len(samples) - 1) / 2
    return [value - slope * (index - middle) for index, value in enumerate(samples)]


def amplitude(samples, bin_number):
    """Peak amplitude of the sinusoid at bin_number cycles over the samples."""
    count = len(samples)
    real = imaginary = 0.0
    for index, value in enumerate(samples):
        angle = 2 * math.pi * bin_number * index / count
        real += value * math.cos(angle)
        imaginary -= value * math.sin(angle)
    return 2 * math.hypot(real, imaginary) / count


def distortion(times, values, path="table"):
    """(thd_pct, h1 in V) of the last four periods."""
    if len(times) < 2:
        raise MeasureError(f"{path}: {len(times)} time point, need at least two")
    for number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if not after > before:
            raise MeasureError(f"{path}:{number}: time {after:g} s does not rise from {before:g} s")
    if times[0] > START_S or times[-1] < STOP_S - COVER_TOLERANCE_S:
        raise MeasureError(f"{path}: the run covers {times[0]:g} to {times[-1]:g} s, "
                           f"not the last four periods ({START_S:g} to {STOP_S:g} s)")

    samples = detrended(resample(times, values, START_S, STOP_S, POINTS), PERIODS)
    fundamental = amplitude(samples, PERIODS)
    # rounding alone leaves about 1e-16 of the level on a flat output
    if fundamental <= 1e-9 * max(abs(value) for value in samples):
        raise MeasureError(f"{path}: the fundamental at {FUNDAMENTAL_HZ:g} Hz is zero")
    harmonics = [amplitude(samples, PERIODS * order) for order in HARMONICS]
    return 100 * math.sqrt(sum(value * value for value in harmonics)) / fundamental, fundamental


def measure(folder):
    path = Path(folder) / FILE
    data = table.read(path)
    times = table.column(data, "time", path)
    values = table.column(data, "out_v", path)
    if not all(isinstance(value, float) for value in values):
        raise MeasureError(f"{path}: out_v is complex, so it is not from a transient")
    thd, fundamental = distortion(times, values, path)
    return {"thd_pct": thd, "h1_mv": 1e3 * fundamental}


if __name__ == "__main__":
    sys.exit(table.main(measure))
