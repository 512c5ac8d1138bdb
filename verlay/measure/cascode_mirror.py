"""Ratio error and output resistance of cascode_mirror points: python3 -m verlay.measure.cascode_mirror [FOLDER]"""

import re
import sys

from .table import MeasureError, column, main, read

FILE = "cascode_mirror.txt"
SCALE = "v-sweep"
NOMINAL_TOLERANCE = 1e-6    # V, on the sweep's scale


def ratio(point):
    """Output over reference units, from the point's name (n_w1_l20_1to10 is 10)."""
    found = re.search(r"(?:^|_)(\d+)to(\d+)$", point)
    if not found or not int(found.group(1)) or not int(found.group(2)):
        raise MeasureError(f"point {point}: its name does not end in REFERENCEtoOUTPUT, such as 1to10")
    return int(found.group(2)) / int(found.group(1))


def sweep_rows(scale, path):
    """Row indexes of the lowest, nominal (zero) and highest sweep value."""
    if len(scale) < 3:
        raise MeasureError(f"{path}: {len(scale)} sweep values, need the nominal one and one each side")
    low = min(range(len(scale)), key=lambda index: scale[index])
    high = max(range(len(scale)), key=lambda index: scale[index])
    nominal = min(range(len(scale)), key=lambda index: abs(scale[index]))
    if abs(scale[nominal]) > NOMINAL_TOLERANCE:
        raise MeasureError(f"{path}: no sweep value at the nominal level, nearest is {scale[nominal]:g} V")
    if not scale[low] < -NOMINAL_TOLERANCE or not scale[high] > NOMINAL_TOLERANCE:
        raise MeasureError(f"{path}: the sweep does not reach both sides of the nominal level")
    return low, nominal, high


def ratio_error_pct(current_in, current_out, units):
    """Output current against units times the input, in %. Both are currents into the cell's pins."""
    if current_in == 0:
        raise MeasureError("input current is zero")
    return 100 * (current_out / (units * current_in) - 1)


def rout_mohm(voltage_low, current_low, voltage_high, current_high):
    """Output resistance from two points of the output's sweep, in MOhm."""
    if current_high == current_low:
        raise MeasureError("output current does not change over the sweep, so its resistance cannot be measured")
    return 1e-6 * (voltage_high - voltage_low) / (current_high - current_low)


def measure(folder):
    path = folder / FILE
    data = read(path)
    scale = column(data, SCALE, path)
    points = [name[len("iout_"):] for name in data if name.startswith("iout_")]
    if not points:
        raise MeasureError(f"{path}: no iout_ column")
    low, nominal, high = sweep_rows(scale, path)

    figures = {}
    for point in points:
        current_in = column(data, f"iin_{point}", path)
        current_out = column(data, f"iout_{point}", path)
        try:
            error = ratio_error_pct(current_in[nominal], current_out[nominal], ratio(point))
            resistance = rout_mohm(scale[low], current_out[low], scale[high], current_out[high])
        except MeasureError as failure:
            raise MeasureError(f"{path}: {point}: {failure}") from failure
        figures[f"ratio_error_pct_{point}"] = error
        figures[f"abs_ratio_error_pct_{point}"] = abs(error)
        figures[f"rout_mohm_{point}"] = resistance
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
