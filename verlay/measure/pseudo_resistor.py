"""Figures of benches/pseudo_resistor.sp: python3 -m verlay.measure.pseudo_resistor [RUN_FOLDER]"""

import math
import sys
from pathlib import Path

from . import table
from .table import MeasureError

DC_TABLE = "pseudo_resistor_dc.txt"
TRAN_TABLE = "pseudo_resistor_tran.txt"
NODE_FARADS = 12e-12    # the gate node of the channel, and the deck's cnode


def points(path=table.SWEEPS):
    return table.points("pseudo_resistor", path)


def resistance(volts, amps, what="resistance"):
    """Resistance between the first and last point of a sweep.

    The sign is dropped, so a current counted either way into the source gives
    the same figure.
    """
    if len(volts) != len(amps):
        raise MeasureError(f"{what}: {len(volts)} voltages against {len(amps)} currents")
    if len(volts) < 2:
        raise MeasureError(f"{what}: needs two points of the sweep, has {len(volts)}")
    step = volts[-1] - volts[0]
    change = amps[-1] - amps[0]
    if step == 0:
        raise MeasureError(f"{what}: the sweep does not move")
    if change == 0:
        raise MeasureError(f"{what}: the current does not change over the sweep, so there is no finite resistance")
    return abs(step / change)


def nearest_zero(sweep):
    return min(range(len(sweep)), key=lambda index: abs(sweep[index]))


def step_size(values, what):
    if len(values) < 2:
        raise MeasureError(f"{what}: needs two time points, has {len(values)}")
    return values[-1] - values[0]


def measure(folder, suffixes=None):
    suffixes = points() if suffixes is None else suffixes
    dc_path = Path(folder) / DC_TABLE
    tran_path = Path(folder) / TRAN_TABLE
    dc = table.read(dc_path)
    tran = table.read(tran_path)
    sweep = table.column(dc, "v-sweep", dc_path)
    middle = nearest_zero(sweep)
    v1 = table.column(dc, "v(v1)", dc_path)[middle]

    figures = {}
    for suffix in suffixes:
        def current(level):
            return table.column(dc, f"i(vb{level}_{suffix})", dc_path)

        read = resistance(sweep, current("read"), f"{suffix} readout")
        off = resistance(sweep, current("off"), f"{suffix} off")
        reset = resistance(sweep, current("reset"), f"{suffix} reset")
        gate = table.column(dc, f"v(rep_{suffix})", dc_path)[middle]
        node = table.column(tran, f"vnode_{suffix}", tran_path)

        figures[f"r_read_gohm_{suffix}"] = read / 1e9
        figures[f"vsg_read_mv_{suffix}"] = (v1 - gate) * 1e3
        figures[f"f_hp_hz_{suffix}"] = 1 / (2 * math.pi * read * NODE_FARADS)
        figures[f"r_off_ratio_{suffix}"] = off / read
        figures[f"r_reset_mohm_{suffix}"] = reset / 1e6
        figures[f"release_charge_fc_{suffix}"] = NODE_FARADS * step_size(node, f"{suffix} release") / 1e-15
    return figures


if __name__ == "__main__":
    sys.exit(table.main(measure))
