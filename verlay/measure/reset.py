"""Reset release: python3 -m verlay.measure.reset [FOLDER]

Reads reset.txt (time, out_v, gate_v and the constant columns hold_s and
release_s). The output's settled trend after the release is a straight line
fitted from SETTLED after the release's end to the end of the run; the
pedestal is that line at the release's end less the output in reset, and the
recovery is the time from the start of the release until the output stays
within BAND of the line.
"""

import sys

from . import table
from .spread import constant, value_at
from .table import MeasureError

SETTLED = 50e-6
BAND = 1e-3
# the fit needs this much settled record
LEAST_TAIL = 100e-6


def line(times, values):
    count = len(times)
    mean_time = sum(times) / count
    mean_value = sum(values) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread <= 0:
        raise MeasureError("the settled record has no length")
    slope = sum((time - mean_time) * (value - mean_value) for time, value in zip(times, values)) / spread
    return slope, mean_value - slope * mean_time


def release(data, path="reset.txt"):
    times = table.column(data, "time", path)
    outputs = table.column(data, "out_v", path)
    gates = table.column(data, "gate_v", path)
    hold = constant(data, "hold_s", path)
    edge = constant(data, "release_s", path)
    if hold <= 0 or edge <= 0:
        raise MeasureError(f"{path}: a hold of {hold:g} s and a release of {edge:g} s make no reset")
    end = hold + edge
    if times[-1] < end + SETTLED + LEAST_TAIL:
        raise MeasureError(f"{path}: the run ends at {times[-1]:.4g} s, {LEAST_TAIL:g} s of settled record after {end + SETTLED:.4g} s are needed")

    in_reset = value_at(times, outputs, hold, path)
    tail = [(time, value) for time, value in zip(times, outputs) if time >= end + SETTLED]
    slope, intercept = line([time for time, _ in tail], [value for _, value in tail])

    recovered = hold
    for time, value in zip(times, outputs):
        if time >= hold and abs(value - (slope * time + intercept)) > BAND:
            recovered = time
    if recovered >= end + SETTLED:
        raise MeasureError(f"{path}: the output leaves the band around its trend at {recovered:.4g} s, inside the fitted record")

    return {
        "out_reset_v": in_reset,
        "pedestal_v": slope * end + intercept - in_reset,
        "gate_step_uv": 1e6 * (value_at(times, gates, end + SETTLED, path) - value_at(times, gates, hold, path)),
        "recovery_ms": 1e3 * (recovered - hold),
        "drift_mv_per_ms": slope,
    }


def measure(folder):
    path = folder / "reset.txt"
    return release(table.read(path), path)


if __name__ == "__main__":
    sys.exit(table.main(measure))
