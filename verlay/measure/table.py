"""Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
import sys
import tomllib
from pathlib import Path

SWEEPS = Path(__file__).resolve().parents[2] / "design" / "sweeps.toml"


class MeasureError(ValueError):
    pass


def read(path):
    """{name: [values]} of a wrdata file. A complex vector comes as two columns of one name, real then imaginary."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data below the header")
    header = lines[0]
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, True))
            index += 2
        else:
            columns.append((name, False))
            index += 1
    names = [name for name, _ in columns]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats in {' '.join(header)}")

    data = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        position = 0
        for name, is_complex in columns:
            if is_complex:
                data[name].append(complex(values[position], values[position + 1]))
                position += 2
            else:
                data[name].append(values[position])
                position += 1
    return data


def column(data, name, path="table"):
    if name not in data:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(data)})")
    return data[name]


def points(primitive, path=SWEEPS):
    """Sweep points of one primitive, named without its prefix (w0p3_l0p45_s2 for pseudo_resistor_w0p3_l0p45_s2)."""
    prefix = f"{primitive}_"
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    entries = data.get(primitive)
    if not isinstance(entries, list) or not entries:
        raise MeasureError(f"{path}: no {primitive} point")
    suffixes = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name.startswith(prefix):
            raise MeasureError(f"{path}: {primitive} point {name!r} does not start with {prefix}")
        if name == prefix:
            raise MeasureError(f"{path}: {primitive} point {name!r} has nothing after {prefix}")
        suffixes.append(name[len(prefix):])
    return suffixes


def run_folder(argv):
    """The run's folder: the first argument, or SIGNOFF_DIR as signoff sets it."""
    given = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not given:
        raise MeasureError("no run folder: pass one, or run under signoff, which sets SIGNOFF_DIR")
    folder = Path(given)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def main(measure, argv=None):
    """Runs measure(folder) and prints its figures. Exits 1 with a message when anything is missing or wrong."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        report(measure(run_folder(argv)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
