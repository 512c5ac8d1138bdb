from pathlib import Path

import pytest

from verlay.build import build, load_sweeps
from verlay.primitives import guard_ring

ROOT = Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "design" / "sweeps.toml"
CASES = Path(__file__).resolve().parent / "cases"
POINTS = load_sweeps(SWEEPS)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and netlist path of every sweep point, built once."""
    out = tmp_path_factory.mktemp("build")
    return {name: build(name, primitive, params, out) for name, (primitive, params) in POINTS.items()}


def drawn_ring(monkeypatch, layout, point):
    """The bulk ring's inside that layout draws at point, which must lie inside the cell's outline."""
    drawn = []
    reach = guard_ring.check_latch_up

    def record(inner, advice=None):
        drawn.append(inner)
        reach(inner, advice)

    monkeypatch.setattr(guard_ring, "check_latch_up", record)
    cell = layout("cell", **point)
    outline = cell.top_cell().bbox()
    assert drawn[-1].inside(outline) and outline != drawn[-1]
    return drawn[-1]
