"""Sampled noise of the reconstructed row against its prediction:
python3 -m verlay.measure.recon_noise NOISE_FOLDER [NOISE_FOLDER ...] CLEAN_FOLDER --density V_PER_RTHZ --bandwidth HZ

The recon run is made without noise and with white noise of the given
one-sided density at row 2's input, the latter perhaps several times over
other stretches of the noise. The noise the samples carry is what the noise
runs' residual, pooled over their degrees of freedom, adds to the clean
one's, referred to the input by the clean run's gain, and it should come to
the density times the root of the channel's noise bandwidth.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from . import recon, table
from .table import MeasureError

# About 2.5 sigma either side of 1 for the pooled 126 degrees of freedom of
# make long (6 % a sigma). A prediction that misses the fold is about ten
# times too low and one with a doubled bandwidth 1.41 times too high, so
# both fall outside.
LEAST_RATIO = 0.85
GREATEST_RATIO = 1.18


def run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    path = folder / recon.FILE
    settings, samples = recon.reconstruct(path)
    return settings, recon.figures(settings, samples, path)


def compare(noise_folders, clean_folder, density, bandwidth):
    clean_settings, clean = run(clean_folder)
    squares = 0.0
    freedom = 0
    for noise_folder in noise_folders:
        noise_settings, noise = run(noise_folder)
        # the noise runs may be longer, to count more samples
        if dataclasses.replace(noise_settings, frames=clean_settings.frames) != clean_settings:
            raise MeasureError(f"the runs differ: {noise_settings} in {noise_folder}, {clean_settings} in {clean_folder}")
        count = noise["samples"] - recon.PARAMETERS
        squares += count * noise["residual_rms_v"] ** 2
        freedom += count
    pooled = math.sqrt(squares / freedom)
    added = pooled ** 2 - clean["residual_rms_v"] ** 2
    if added <= 0:
        raise MeasureError(f"the noise runs' residual ({pooled:.4g} V) is not above "
                           f"the clean run's ({clean['residual_rms_v']:.4g} V)")
    measured = 1e6 * math.sqrt(added) / clean["gain_vv"]
    predicted = 1e6 * density * math.sqrt(bandwidth)
    return {"measured_uvrms": measured, "predicted_uvrms": predicted, "ratio": measured / predicted,
            "samples": freedom + recon.PARAMETERS * len(noise_folders)}


def judge(figures):
    if not LEAST_RATIO <= figures["ratio"] <= GREATEST_RATIO:
        raise MeasureError(f"measured over predicted is {figures['ratio']:.4g}, "
                           f"outside {LEAST_RATIO} to {GREATEST_RATIO}")


class Parser(argparse.ArgumentParser):
    # a bad command line exits 1 like any other failure of a measurement
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"error: {message}\n")


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not above zero")
    return value


def main(argv=None):
    parser = Parser(prog="python3 -m verlay.measure.recon_noise")
    parser.add_argument("folders", nargs="+", metavar="FOLDER", help="the noise runs, then the clean run")
    parser.add_argument("--density", type=positive, required=True, help="input noise density, V/rtHz")
    parser.add_argument("--bandwidth", type=positive, required=True, help="noise bandwidth, Hz")
    args = parser.parse_args(argv)
    if len(args.folders) < 2:
        parser.error("give at least one noise run and the clean run")
    try:
        figures = compare(args.folders[:-1], args.folders[-1], args.density, args.bandwidth)
        table.report(figures)
        judge(figures)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
