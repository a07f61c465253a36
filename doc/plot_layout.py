#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py   PNG view of a drawn cell from its GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn in a plain rendering when the kit's properties are missing
PLAIN_LAYERS = [
    ("NWell",     31, 0, "#268c6c"),
    ("Activ",      1, 0, "#00ff00"),
    ("GatPoly",    5, 0, "#bf4026"),
    ("pSD",       14, 0, "#ccb899"),
    ("Metal1",     8, 0, "#39bfff"),
    ("Metal2",    10, 0, "#ccccd9"),
    ("Metal3",    30, 0, "#d80000"),
    ("Metal4",    50, 0, "#93e837"),
    ("Metal5",    67, 0, "#dcd146"),
    ("MIM",       36, 0, "#268c6c"),
    ("TopMetal1", 126, 0, "#ffe6bf"),
    ("TopMetal2", 134, 0, "#ff8000"),
]


def kit_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def plain_properties(view):
    for name, layer, datatype, color in PLAIN_LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)


def plot(gds, png, width, height):
    if not gds.is_file():
        raise SystemExit(f"ERROR  {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"ERROR  {gds} can't be read ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise SystemExit(f"ERROR  {gds} holds {len(tops)} top cells, one is needed")
    if tops[0].bbox().empty():
        raise SystemExit(f"ERROR  {gds}: cell {tops[0].name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    properties = kit_properties()
    view.show_layout(layout, True)
    if properties:
        view.load_layer_props(str(properties))
    else:
        view.clear_layers()
        plain_properties(view)
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"ERROR  no image was written to {png}")
    source = "kit layer properties" if properties else "plain layer colours"
    print(f"{png}: {tops[0].name} from {gds}, {width} x {height}, {source}")


def main():
    parser = argparse.ArgumentParser(description="PNG view of a drawn cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=800)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    sys.exit(main())
