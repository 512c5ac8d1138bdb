from pathlib import Path

import pytest

from verlay.build import build, load_sweeps

ROOT = Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "design" / "sweeps.toml"
CASES = Path(__file__).resolve().parent / "cases"
POINTS = load_sweeps(SWEEPS)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and netlist path of every sweep point, built once."""
    out = tmp_path_factory.mktemp("build")
    return {name: build(name, primitive, params, out) for name, (primitive, params) in POINTS.items()}
