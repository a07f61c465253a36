#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gds_bbox.py   Bounding box of a GDS cell, in um
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db


def bbox(gds, cell):
    """Lower-left and upper-right corners of CELL, every layer and subcell included."""
    if not Path(gds).is_file():
        raise ValueError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} can't be read: {error}") from None
    if not layout.has_cell(cell):
        raise ValueError(f"{gds} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise ValueError(f"cell {cell} of {gds} is empty")
    return box.left, box.bottom, box.right, box.top


def main(arguments):
    if len(arguments) != 2:
        print("usage: gds_bbox.py GDS CELL", file=sys.stderr)
        return 2
    try:
        corners = bbox(*arguments)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("bbox_um = " + " ".join(f"{value:.4f}" for value in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
