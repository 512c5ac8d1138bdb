"""Spread of the rows' output levels: python3 -m verlay.measure.spread [FOLDER]

Reads spread.txt, the wrdata of one scanned frame (time, out_v, and the
constant columns slot_s and rows), takes out_v at the end of the slots of
rows 1 to rows - 1 and prints their sigma about their mean. Row 0 is left
out: it was selected at the operating point, where every gate was held, so
its gate keeps the charge of a selected row, while the others keep that of
an idle row, which is what the array has.
"""

import math
import sys

from . import table
from .table import MeasureError

# taken this long before the next edge, so that the hand-over does not touch it
BEFORE_EDGE = 5e-9


def constant(data, name, path):
    values = table.column(data, name, path)
    if any(value != values[0] for value in values):
        raise MeasureError(f"{path}: {name} is not constant")
    return values[0]


def value_at(times, values, moment, path):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{path}: the run covers {times[0]:.4g} to {times[-1]:.4g} s, not {moment:.4g} s")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise MeasureError(f"{path}: time does not rise at line {index + 2}")
    for index in range(1, len(times)):
        if times[index] >= moment:
            start, end = times[index - 1], times[index]
            fraction = (moment - start) / (end - start)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def levels(data, path="spread.txt"):
    times = table.column(data, "time", path)
    outputs = table.column(data, "out_v", path)
    slot = constant(data, "slot_s", path)
    rows = constant(data, "rows", path)
    if slot <= 0 or rows != int(rows) or rows < 3:
        raise MeasureError(f"{path}: a slot of {slot:g} s and {rows:g} rows make no frame")
    return [value_at(times, outputs, (row + 1) * slot - BEFORE_EDGE, path) for row in range(1, int(rows))]


def spread(values):
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return {
        "vout_sigma_v": math.sqrt(variance),
        "vout_variance_v2": variance,
        "vout_mean_v": mean,
        "vout_least_v": min(values),
        "vout_greatest_v": max(values),
    }


def measure(folder):
    path = folder / "spread.txt"
    return spread(levels(table.read(path), path))


if __name__ == "__main__":
    sys.exit(table.main(measure))
