#!/usr/bin/env python3
"""Rows 0 to 2 of the recon testbench, each reconstructed from its samples and referred to the input.

Run with matplotlib (pip install .[plot]):
python3 doc/runs/plot_recon.py SIGNOFF_RUN/recon_samples.txt build/recon.png

Each row's out_v is fitted against in_v with an offset and a slope, and the
output less that offset and slope, over the fitted gain, is drawn as dots on
the drive. Any phase of the channel at 1 kHz stays in the dots.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# verlay from this work tree, not an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from verlay.measure.recon import MeasureError, least_squares, read_samples

DRAWN_ROWS = (0, 1, 2)


def referred(samples, path):
    """(times in ms, drive in uV, output referred to the input in uV, gain) of one row."""
    times = [sample[1] for sample in samples]
    outputs = [sample[2] for sample in samples]
    drives = [sample[3] for sample in samples]
    centre = sum(times) / len(times)
    columns = [[1.0] * len(times), [time - centre for time in times], drives]
    (offset, slope, gain), _ = least_squares(columns, outputs, path)
    if gain == 0:
        raise MeasureError(f"{path}: out_v does not follow in_v")
    inputs = [(output - offset - slope * (time - centre)) / gain for time, output in zip(times, outputs)]
    return [1e3 * time for time in times], [1e6 * drive for drive in drives], [1e6 * value for value in inputs], gain


def draw(rows, path, out):
    missing = [row for row in DRAWN_ROWS if len(rows.get(row, [])) < 4]
    if missing:
        raise MeasureError(f"{path}: fewer than 4 samples of row {', '.join(map(str, missing))}")

    figure, axes = plt.subplots(len(DRAWN_ROWS), 1, sharex=True, figsize=(8, 7))
    for axis, row in zip(axes, DRAWN_ROWS):
        times, drives, inputs, gain = referred(rows[row], path)
        axis.plot(times, drives, color="0.6", label="in_v, the drive")
        axis.plot(times, inputs, ".", markersize=4, label="out_v less offset and drift, over the gain")
        axis.set_title(f"row {row}, gain {gain:.4g} V/V", loc="left", fontsize="medium")
        axis.set_ylabel("input (uV)")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ms)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncols=2, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    try:
        figure.savefig(out, dpi=150)
    except OSError as error:
        raise MeasureError(f"{out}: {error.strerror}") from error


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/runs/plot_recon.py SAMPLES_TXT OUT_PNG", file=sys.stderr)
        return 1
    path, out = Path(argv[0]), Path(argv[1])
    try:
        draw(read_samples(path), path, out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
