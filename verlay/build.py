"""Builds the layout and schematic of sweep points: python -m verlay.build CELL ..."""

import argparse
import sys
import tomllib
from pathlib import Path

from .checks import ParameterError
from .primitives import cascode_mirror, diff_pair, guard_ring, mim_array, pseudo_resistor
from .spice import netlist

PRIMITIVES = {
    "diff_pair": diff_pair,
    "guard_ring": guard_ring,
    "cascode_mirror": cascode_mirror,
    "mim_array": mim_array,
    "pseudo_resistor": pseudo_resistor,
}
SWEEPS = Path("design/sweeps.toml")


def load_sweeps(path=SWEEPS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    points = {}
    for primitive, entries in data.items():
        if primitive not in PRIMITIVES:
            raise ParameterError(f"{path}: unknown primitive {primitive!r}")
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise ParameterError(f"{path}: {primitive} must be an array of tables ([[{primitive}]])")
        for entry in entries:
            entry = dict(entry)
            name = entry.pop("name", None)
            if not name:
                raise ParameterError(f"{path}: a {primitive} point has no name")
            if name in points:
                raise ParameterError(f"{path}: {name} is listed twice")
            points[name] = (primitive, entry)
    return points


def build(name, primitive, params, out):
    module = PRIMITIVES[primitive]
    try:
        circuit = module.schematic(name, **params)
        target = module.layout(name, **params)
    except TypeError as error:
        raise ParameterError(f"{name}: {error}") from error
    gds = out / "gds" / f"{name}.gds"
    spice = out / "spice" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    target.write(str(gds))
    spice.write_text(netlist([circuit], title=f"{name}, written by verlay.build"))
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m verlay.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--list", action="store_true", help="print the sweep points and stop")
    parser.add_argument("--sweeps", default=str(SWEEPS))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    try:
        points = load_sweeps(args.sweeps)
        if args.list:
            print("\n".join(points))
            return 0
        for name in args.cells:
            if name not in points:
                raise ParameterError(f"{name} is not a sweep point of {args.sweeps}")
            primitive, params = points[name]
            for path in build(name, primitive, params, Path(args.out)):
                print(path)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
