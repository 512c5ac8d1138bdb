"""Reconstruction of the scanned rows: python3 -m verlay.measure.recon [FOLDER]

Reads recon.txt, samples every row at the end of its slot in each frame, and
fits each row's samples with an offset, a slope and the sine at frequency_hz.
The samples of rows 0 to 3 are written to recon_samples.txt, which
doc/runs/plot_recon.py draws.
"""

import bisect
import cmath
import math
import sys
from dataclasses import dataclass

from . import table
from .spread import BEFORE_EDGE, constant
from .table import MeasureError

FILE = "recon.txt"
SAMPLES = "recon_samples.txt"
SAMPLES_HEADER = "frame row time_s out_v in_v"
LEAST_FRAMES = 8
# the first grounded row, next to the three driven ones
GROUNDED_ROW = 3
WRITTEN_ROWS = range(4)
PARAMETERS = 4

# a column left with less than this share of its length after the others are taken out is singular
SINGULAR = 1e-9


@dataclass(frozen=True)
class Scan:
    slot: float
    rows: int
    frames: int
    row: int
    frequency: float

    def moments(self, row):
        frame = self.rows * self.slot
        return [index * frame + (row + 1) * self.slot - BEFORE_EDGE for index in range(self.frames)]


@dataclass(frozen=True)
class Fit:
    offset: float
    slope: float
    cosine: float
    sine: float
    residual_rms: float
    count: int

    @property
    def phasor(self):
        """Complex amplitude X of Re(X exp(j w t)), so that a lag gives a negative angle."""
        return complex(self.cosine, -self.sine)

    @property
    def amplitude(self):
        return abs(self.phasor)


def count(data, name, path):
    value = constant(data, name, path)
    if value != int(value):
        raise MeasureError(f"{path}: {name} is {value:g}, not a whole number")
    return int(value)


def scan(data, path=FILE):
    slot = constant(data, "slot_s", path)
    rows = count(data, "rows", path)
    frames = count(data, "frames", path)
    row = count(data, "row", path)
    frequency = constant(data, "frequency_hz", path)
    if slot <= 0 or rows < 3:
        raise MeasureError(f"{path}: a slot of {slot:g} s and {rows} rows make no frame")
    if not 0 <= row < rows:
        raise MeasureError(f"{path}: row {row} is not one of the {rows} rows")
    if frames < LEAST_FRAMES:
        raise MeasureError(f"{path}: {frames} frames, need at least {LEAST_FRAMES}")
    if frequency <= 0:
        raise MeasureError(f"{path}: frequency_hz is {frequency:g}")
    return Scan(slot, rows, frames, row, frequency)


def rising(times, path):
    # wrdata prints 11 digits, so the last steps of a long run can repeat a time
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise MeasureError(f"{path}: time runs back at line {index + 2}")


def sampled(times, columns, scan, row, path):
    """[(moment, value of each column)] of one row, interpolated linearly at its sample instants."""
    samples = []
    for frame, moment in enumerate(scan.moments(row)):
        if not times[0] <= moment <= times[-1]:
            raise MeasureError(f"{path}: the run covers {times[0]:.4g} to {times[-1]:.4g} s, "
                               f"not {moment:.6g} s (row {row}, frame {frame})")
        index = max(1, bisect.bisect_left(times, moment))
        start, end = times[index - 1], times[index]

        # Interpolating across a hole in the run would pass for a sample, so both
        # neighbours must lie within a slot of the instant.
        if moment - start > scan.slot - BEFORE_EDGE or end - moment > scan.slot:
            raise MeasureError(f"{path}: the run skips from {start:.6g} to {end:.6g} s "
                               f"across row {row}'s sample in frame {frame}")
        fraction = (moment - start) / (end - start) if end > start else 1.0
        values = [column[index - 1] + fraction * (column[index] - column[index - 1]) for column in columns]
        samples.append((moment, *values))
    return samples


def dot(first, second):
    return math.fsum(a * b for a, b in zip(first, second))


def least_squares(columns, values, path=FILE):
    """(coefficients, residuals) of values fitted by the columns, by modified Gram-Schmidt."""
    size = len(columns)
    if len(values) <= size:
        raise MeasureError(f"{path}: {len(values)} samples for {size} parameters")
    basis = [list(column) for column in columns]
    triangle = [[0.0] * size for _ in range(size)]
    for right in range(size):
        length = math.sqrt(dot(columns[right], columns[right]))
        for left in range(right):
            triangle[left][right] = dot(basis[left], basis[right])
            basis[right] = [b - triangle[left][right] * q for b, q in zip(basis[right], basis[left])]
        remainder = math.sqrt(dot(basis[right], basis[right]))
        if remainder <= SINGULAR * length:
            raise MeasureError(f"{path}: the fit is singular (parameter {right + 1} of {size})")
        triangle[right][right] = remainder
        basis[right] = [b / remainder for b in basis[right]]

    projected = [dot(column, values) for column in basis]
    coefficients = [0.0] * size
    for left in reversed(range(size)):
        known = sum(triangle[left][right] * coefficients[right] for right in range(left + 1, size))
        coefficients[left] = (projected[left] - known) / triangle[left][left]
    residuals = [value - sum(c * column[index] for c, column in zip(coefficients, columns))
                 for index, value in enumerate(values)]
    return coefficients, residuals


def fit(moments, values, frequency, path=FILE):
    """Offset, slope and the sine at frequency of the values, by least squares."""
    omega = 2 * math.pi * frequency
    centre = sum(moments) / len(moments)
    columns = [
        [1.0] * len(moments),
        [moment - centre for moment in moments],
        [math.cos(omega * moment) for moment in moments],
        [math.sin(omega * moment) for moment in moments],
    ]
    (offset, slope, cosine, sine), residuals = least_squares(columns, values, path)
    rms = math.sqrt(dot(residuals, residuals) / (len(values) - PARAMETERS))
    return Fit(offset - slope * centre, slope, cosine, sine, rms, len(values))


def reconstruct(path):
    """(scan, {row: [(moment, out_v, in_v)]}) of recon.txt, for the reconstructed row and rows 0 to 3."""
    data = table.read(path)
    times = table.column(data, "time", path)
    outputs = table.column(data, "out_v", path)
    inputs = table.column(data, "in_v", path)
    if not all(isinstance(value, float) for value in (*outputs, *inputs)):
        raise MeasureError(f"{path}: out_v or in_v is complex, so it is not from a transient")
    settings = scan(data, path)
    rising(times, path)
    wanted = sorted({settings.row, *(row for row in WRITTEN_ROWS if row < settings.rows)})
    return settings, {row: sampled(times, (outputs, inputs), settings, row, path) for row in wanted}


def fitted(settings, samples, column, path=FILE):
    moments = [sample[0] for sample in samples]
    return fit(moments, [sample[column] for sample in samples], settings.frequency, path)


def figures(settings, samples, path=FILE):
    # rounding alone leaves about 1e-16 of the level on a flat column
    fits = {}
    for column, name in ((1, "out_v"), (2, "in_v")):
        fits[name] = fitted(settings, samples[settings.row], column, path)
        largest = max(abs(sample[column]) for sample in samples[settings.row])
        if fits[name].amplitude <= 1e-12 * largest:
            raise MeasureError(f"{path}: no {settings.frequency:g} Hz in {name} of row {settings.row}")
    output, drive = fits["out_v"], fits["in_v"]

    if settings.rows <= GROUNDED_ROW:
        raise MeasureError(f"{path}: {settings.rows} rows leave no row {GROUNDED_ROW} to take crosstalk from")
    if settings.row == GROUNDED_ROW:
        raise MeasureError(f"{path}: row {GROUNDED_ROW} is where crosstalk is taken, not a driven row")
    grounded = fitted(settings, samples[GROUNDED_ROW], 1, path)

    gain = output.amplitude / drive.amplitude
    phase = math.degrees(cmath.phase(output.phasor / drive.phasor))
    if phase <= -180:
        phase += 360
    return {
        "gain_db": 20 * math.log10(gain),
        "gain_vv": gain,
        "phase_deg": phase,
        "residual_pct": 100 * output.residual_rms / output.amplitude,
        "residual_rms_v": output.residual_rms,
        "drift_v_per_ms": 1e-3 * output.slope,
        "crosstalk_pct": 100 * grounded.amplitude / output.amplitude,
        "samples": output.count,
    }


def write_samples(path, samples):
    lines = [f"# written by python3 -m verlay.measure.recon from {FILE}", SAMPLES_HEADER]
    rows = [row for row in WRITTEN_ROWS if row in samples]
    for frame in range(len(samples[rows[0]])):
        for row in rows:
            moment, output, drive = samples[row][frame]
            lines.append(f"{frame} {row} {moment:.12e} {output:.12e} {drive:.12e}")
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error


def read_samples(path):
    """{row: [(frame, time_s, out_v, in_v)]} of a recon_samples.txt."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    rows = {}
    header = None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        if header is None:
            header = line.split()
            if header != SAMPLES_HEADER.split():
                raise MeasureError(f"{path}:{number}: header is not '{SAMPLES_HEADER}'")
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} columns")
        try:
            frame, row = int(words[0]), int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.setdefault(row, []).append((frame, *values))
    if not rows:
        raise MeasureError(f"{path}: no samples")
    return rows


def measure(folder):
    path = folder / FILE
    settings, samples = reconstruct(path)
    found = figures(settings, samples, path)
    write_samples(folder / SAMPLES, samples)
    return found


if __name__ == "__main__":
    sys.exit(table.main(measure))
