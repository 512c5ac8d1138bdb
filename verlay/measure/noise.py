"""Device shares and spectrum of the input-referred noise: python3 -m verlay.measure.noise [FOLDER]

Reads noise_band.txt, ngspice's 'print all' of the integrated noise plot,
and prints the rms share of M0, M1 and M3 in uVrms. A device's share is the
root of the sum of its fingers' squares, and the squares of all devices must
add up to the total.

Reads noise_wide.txt too, the spectrum plot of the 10 Hz to 10 MHz noise
analysis written by wrdata with gain_vv (|H| at 1 kHz) as a constant column,
and prints vin_density_nv, the input-referred density at 100 kHz in nV/rtHz,
and noise_bw_hz, the integral of |H|^2 over the sweep divided by |H(1 kHz)|^2.
|H| at each point is onoise_spectrum over inoise_spectrum."""

import math
import re
import sys
from pathlib import Path

from . import table
from .table import MeasureError, main

TOTAL = "inoise_total"
DEVICE = re.compile(r"^inoise_total_n\.(\S+)\.(nsg13_hv_nmos|nsg13_hv_pmos|nr1)$")

# which devices make each share, by their instance path in the channel
SHARES = {
    "m0_uvrms": (r"^xdut\.xp\.xm0\.",),
    "m1_uvrms": (r"^xdut\.xp\.xm1_\d+$",),
    "m3_uvrms": (r"^xdut\.xb\.xm3\.x[mc]o\d+$", r"^xdut\.xb\.xref_\d+$"),
}
CLOSURE = 0.01

WIDE = ("frequency", "onoise_spectrum", "inoise_spectrum", "gain_vv")
SWEEP_HZ = (10.0, 10e6)
SWEEP_TOLERANCE = 1e-6
DENSITY_HZ = 100e3


def read(path):
    """{name: value} of the lines 'name = value'; any other non-blank line is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip():
            raise MeasureError(f"{path}:{number}: not 'name = value': {line.strip()}")
        try:
            number_value = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not math.isfinite(number_value) or number_value < 0:
            raise MeasureError(f"{path}:{number}: {value.strip()} is not a noise figure")
        values[name.strip()] = number_value
    return values


def shares(values):
    if TOTAL not in values:
        raise MeasureError(f"no {TOTAL}")
    devices = {}
    for name, value in values.items():
        match = DEVICE.match(name)
        if match:
            devices[match.group(1)] = value
    if not devices:
        raise MeasureError("no device's total")
    total = values[TOTAL]
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if total <= 0 or abs(summed - total) > CLOSURE * total:
        raise MeasureError(f"the devices add up to {summed:.4g} V, the total is {total:.4g} V")
    figures = {}
    for figure, patterns in SHARES.items():
        members = [value for path, value in devices.items() if any(re.match(p, path) for p in patterns)]
        if not members:
            raise MeasureError(f"no device for {figure}")
        figures[figure] = 1e6 * math.sqrt(sum(value * value for value in members))
    return figures


def spectrum(frequencies, onoise, inoise, gains, path="spectrum"):
    """vin_density_nv and noise_bw_hz of one wide spectrum."""
    for name, values in zip(WIDE, (frequencies, onoise, inoise, gains)):
        if any(isinstance(value, complex) for value in values):
            raise MeasureError(f"{path}: {name} is complex")
    if len(frequencies) < 2:
        raise MeasureError(f"{path}: {len(frequencies)} frequency, need at least two")
    if not all(0 < low < high for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    low, high = SWEEP_HZ
    if abs(frequencies[0] - low) > SWEEP_TOLERANCE * low or abs(frequencies[-1] - high) > SWEEP_TOLERANCE * high:
        raise MeasureError(f"{path}: the sweep runs from {frequencies[0]:.9g} to {frequencies[-1]:.9g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    if not all(value > 0 for value in (*onoise, *inoise)):
        raise MeasureError(f"{path}: a noise density is not positive")
    gain = gains[0]
    if any(value != gain for value in gains):
        raise MeasureError(f"{path}: gain_vv is not one value")
    if gain <= 0:
        raise MeasureError(f"{path}: gain_vv is {gain:g}, not a gain")

    # density at 100 kHz, straight on log-log between the points either side
    index = next(index for index in range(len(frequencies) - 1) if frequencies[index + 1] >= DENSITY_HZ)
    fraction = math.log(DENSITY_HZ / frequencies[index]) / math.log(frequencies[index + 1] / frequencies[index])
    density = math.exp((1 - fraction) * math.log(inoise[index]) + fraction * math.log(inoise[index + 1]))

    # We integrate |H|^2 f against ln f, because dec 20 points are 12 % apart and the
    # trapezoid in f reads a one-pole roll-off 0.2 % high on them, where in ln f it is within 1e-4
    # for poles from 1 kHz to 1 MHz.
    weights = [(output / referred) ** 2 * frequency for frequency, output, referred in zip(frequencies, onoise, inoise)]
    area = sum(0.5 * math.log(frequencies[index + 1] / frequencies[index]) * (weights[index] + weights[index + 1])
               for index in range(len(frequencies) - 1))

    return {"vin_density_nv": 1e9 * density, "noise_bw_hz": area / gain ** 2}


def wide(folder):
    path = Path(folder) / "noise_wide.txt"
    data = table.read(path)
    return spectrum(*(table.column(data, name, path) for name in WIDE), path=path)


def measure(folder):
    return {**shares(read(folder / "noise_band.txt")), **wide(folder)}


if __name__ == "__main__":
    sys.exit(main(measure))
