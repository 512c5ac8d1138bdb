"""Renders built layouts to PNG for the datasheets: python -m verlay.render GDS PNG [GDS PNG ...]"""

import sys
from pathlib import Path

import klayout.lay as lay

from . import kit

WIDTH = 800
HEIGHT_MIN = 160
HEIGHT_MAX = 800


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        raise kit.KitError(f"layer properties missing: {properties}")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # The picture follows the cell's shape, so that a long row of fingers is not a thin line.
    extent = view.cellview(0).layout().top_cell().bbox()
    height = round(WIDTH * 1.1 * extent.height() / max(extent.width(), 1))
    height = min(max(height, HEIGHT_MIN), HEIGHT_MAX)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) % 2:
        print("usage: python -m verlay.render GDS PNG [GDS PNG ...]", file=sys.stderr)
        return 2
    for gds, png in zip(argv[::2], argv[1::2]):
        if not Path(gds).is_file():
            print(f"error: {gds} does not exist", file=sys.stderr)
            return 1
        render(gds, png)
        print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
