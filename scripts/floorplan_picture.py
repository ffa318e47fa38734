"""Picture of the floorplan cell"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

# Pixels for each micron of the cell's height
SCALE = 12


def layer_properties():
    """The kit's KLayout layer colours, or None where PDK_ROOT has none."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def render(gds, png):
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"error: {gds} holds {len(tops)} top cells, not one")
    box = tops[0].dbbox()

    # Draw every layer of the GDS with the kit's colours
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    colours = layer_properties()
    if colours:
        view.load_layer_props(str(colours))
    view.add_missing_layers()
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))

    height = round((box.height() + 1) * SCALE)
    width = round((box.width() + 1) * SCALE)
    view.save_image(str(png), width, height)
    view.cellview(index).close()
    print(f"wrote {png} ({width} by {height} pixels) from {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/floorplan_picture.py")
    parser.add_argument("--gds", default="build/gds/igm_comparator_floorplan.gds")
    parser.add_argument("--png", default="doc/floorplan.png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"error: no GDS at {args.gds}; run make floorplan first", file=sys.stderr)
        return 1
    render(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
