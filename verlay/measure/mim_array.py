"""Capacitances of the mim_array points from benches/mim_array.sp: python3 -m verlay.measure.mim_array [FOLDER]"""

import math
import sys
from pathlib import Path

from . import table
from .table import MeasureError, column, main, read

DATA = "mim_array.txt"

# Where a plate has no capacitance to the substrate at all (the schematic),
# ngspice leaves a residue of about 1e-28 F of either sign. Values within this
# band count as 0, and anything below it as a reversed source.
RESOLUTION = 1e-18


def points(path=table.SWEEPS):
    return table.points("mim_array", path)


def capacitance(current, drive, frequency):
    """Farads of a branch that carries current under the AC voltage drive."""
    if drive == 0:
        raise MeasureError("the AC drive is 0 V")
    return (current / drive).imag / (2 * math.pi * frequency)


def measure(folder, suffixes=None):
    suffixes = points() if suffixes is None else suffixes
    path = Path(folder) / DATA
    data = read(path)

    frequencies = column(data, "frequency", path)
    if len(frequencies) != 1 or not frequencies[0] > 0:
        raise MeasureError(f"{path}: one positive frequency expected, found {frequencies}")
    frequency = frequencies[0]

    def phasor(name):
        value = column(data, name, path)[0]
        if not isinstance(value, complex):
            raise MeasureError(f"{path}: {name} is real, so the deck ran no AC analysis")
        return value

    figures = {}
    for suffix in suffixes:
        plate = capacitance(phasor(f"i(vtop_{suffix})"), phasor(f"v(bot_{suffix})"), frequency)
        if not plate > 0:
            raise MeasureError(f"{suffix}: plate-to-plate capacitance is {plate:.4g} F; a source or the plates are reversed")
        figures[f"c_pf_{suffix}"] = plate * 1e12

        drive = phasor(f"v(sub_{suffix})")
        for side, source in (("top", "vsubtop"), ("bottom", "vsubbot")):
            value = capacitance(phasor(f"i({source}_{suffix})"), drive, frequency)
            if value < -RESOLUTION:
                raise MeasureError(f"{suffix}: {side} plate to substrate is {value:.4g} F; its source is reversed")
            figures[f"c_{side}_sub_ff_{suffix}"] = 0.0 if value < RESOLUTION else value * 1e15
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
