#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_rule_cases.py   Small GDS cases for the layout rule script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# Layer numbers typed in from the kit's layer table, so a misread map shows up
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
TOPMETAL2 = (134, 0)
OTHER     = (63, 0)

DBU = 0.001


def draw(cell, layout, layer, box, mirror):
    x1, y1, x2, y2 = box
    if mirror:
        x1, x2 = -x2, -x1
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def base(shapes):
    """A far tie and a narrow Metal1 stub, so both rule groups have layers."""
    shapes.append((ACTIV, (-200, -200, -199, -199)))
    shapes.append((PSD,   (-200.5, -200.5, -198.5, -198.5)))
    shapes.append((METAL1, (-200, -190, -199.8, -189.8)))


def tie(shapes, box):
    x1, y1, x2, y2 = box
    shapes.append((ACTIV, box))
    shapes.append((PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)))


# ============================================================================
# LU.b cases
# ============================================================================
def lu_clean():
    # Farthest N+ corner (14, 14) is 16.971 um from the tie corner (2, 2).
    shapes = []
    base(shapes)
    tie(shapes, (0, 0, 2, 2))
    shapes.append((ACTIV, (6, 6, 14, 14)))
    shapes.append((ACTIV, (-10, 0, -4, 2)))
    # An n-well tap far from any tie is no N+ outside a well
    shapes.append((NWELL, (40, 0, 50, 10)))
    shapes.append((ACTIV, (42, 2, 48, 8)))
    return shapes


def lu_far():
    # Farthest N+ corner (20, 20) is 25.456 um from the tie corner (2, 2).
    shapes = []
    base(shapes)
    tie(shapes, (0, 0, 2, 2))
    shapes.append((ACTIV, (10, 10, 20, 20)))
    shapes.append((ACTIV, (-10, 0, -4, 2)))
    # p+ active inside an n-well beside the far corner is no substrate tie
    shapes.append((NWELL, (21, 21, 30, 30)))
    shapes.append((ACTIV, (22, 22, 24, 24)))
    shapes.append((PSD, (21.8, 21.8, 24.2, 24.2)))
    return shapes


def lu_no_tie():
    shapes = [(METAL1, (-200, -190, -199.8, -189.8))]
    shapes.append((ACTIV, (0, 0, 4, 4)))
    return shapes


# ============================================================================
# Metal1 and Metal2 wide-line cases
# ============================================================================
def m1_clean():
    shapes = []
    base(shapes)
    # Wide line with a neighbour at 0.25 um over 6 um: the worst pair
    shapes.append((METAL1, (0, 0, 1, 6)))
    shapes.append((METAL1, (1.25, 0, 1.45, 6)))
    # Two narrow lines at 0.18 um
    shapes.append((METAL1, (5, 0, 5.2, 6)))
    shapes.append((METAL1, (5.38, 0, 5.58, 6)))
    # Wide line with a short neighbour (run 0.9 um) at 0.20 um
    shapes.append((METAL1, (10, 0, 11, 6)))
    shapes.append((METAL1, (11.2, 0, 11.4, 0.9)))
    # Line of exactly 0.30 um with a neighbour at 0.20 um
    shapes.append((METAL1, (15, 0, 15.3, 6)))
    shapes.append((METAL1, (15.5, 0, 15.7, 6)))
    return shapes


def m1_close():
    shapes = []
    base(shapes)
    shapes.append((METAL1, (0, 0, 1, 6)))
    shapes.append((METAL1, (1.2, 0, 1.4, 6)))
    shapes.append((METAL1, (5, 0, 6, 6)))
    shapes.append((METAL1, (6.21, 0, 6.41, 3)))
    return shapes


def m2_clean():
    shapes = []
    base(shapes)
    # Neighbour exactly at the 0.24 um limit
    shapes.append((METAL2, (0, 0, 0.5, 5)))
    shapes.append((METAL2, (0.74, 0, 0.94, 5)))
    # A 0.38 um line is wide on Metal1 but not on Metal2
    shapes.append((METAL2, (5, 0, 5.38, 5)))
    shapes.append((METAL2, (5.6, 0, 5.8, 5)))
    return shapes


def m2_close():
    shapes = []
    base(shapes)
    shapes.append((METAL2, (0, 0, 0.5, 5)))
    shapes.append((METAL2, (0.73, 0, 0.93, 5)))
    return shapes


# ============================================================================
# 10 um and TopMetal2 cases
# ============================================================================
def m1_wide10_clean():
    shapes = []
    base(shapes)
    shapes.append((METAL1, (0, 0, 12, 20)))
    shapes.append((METAL1, (12.7, 0, 24.7, 20)))
    # Two wide lines at 0.4 um that face each other over 8 um only
    shapes.append((METAL1, (30, 0, 42, 20)))
    shapes.append((METAL1, (42.4, 12, 54.4, 32)))
    return shapes


def m1_wide10_close():
    shapes = []
    base(shapes)
    shapes.append((METAL1, (0, 0, 12, 20)))
    shapes.append((METAL1, (12.5, 0, 24.5, 20)))
    return shapes


def tm2_clean():
    shapes = []
    base(shapes)
    shapes.append((TOPMETAL2, (0, 0, 6, 60)))
    shapes.append((TOPMETAL2, (11.5, 0, 17.5, 60)))
    # Wide lines at 3 um over a run of 30 um
    shapes.append((TOPMETAL2, (30, 0, 36, 60)))
    shapes.append((TOPMETAL2, (39, 30, 45, 90)))
    # Lines of 4.8 um at 3 um over 60 um
    shapes.append((TOPMETAL2, (60, 0, 64.8, 60)))
    shapes.append((TOPMETAL2, (67.8, 0, 72.6, 60)))
    return shapes


def tm2_close():
    shapes = []
    base(shapes)
    shapes.append((TOPMETAL2, (0, 0, 6, 60)))
    shapes.append((TOPMETAL2, (10, 0, 16, 60)))
    return shapes


def no_rule_layers():
    return [(OTHER, (0, 0, 10, 10))]


def metal_only():
    return [(TOPMETAL2, (0, 0, 6, 60))]


CASES = {
    "lu_clean":         lu_clean,
    "lu_far":           lu_far,
    "lu_no_tie":        lu_no_tie,
    "m1_clean":         m1_clean,
    "m1_close":         m1_close,
    "m2_clean":         m2_clean,
    "m2_close":         m2_close,
    "m1_wide10_clean":  m1_wide10_clean,
    "m1_wide10_close":  m1_wide10_close,
    "tm2_clean":        tm2_clean,
    "tm2_close":        tm2_close,
    "no_rule_layers":   no_rule_layers,
    "metal_only":       metal_only,
}


# ============================================================================
# Writer
# ============================================================================
def write_case(folder, name, shapes, mirror):
    layout = db.Layout()
    layout.dbu = DBU
    cell_name = f"{name}_mirror" if mirror else name
    cell = layout.create_cell(cell_name)
    for layer, box in shapes:
        draw(cell, layout, layer, box, mirror)
    path = folder / f"{cell_name}.gds"
    layout.write(str(path))
    return path


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, maker in CASES.items():
        for mirror in (False, True):
            write_case(folder, name, maker(), mirror)

    empty = db.Layout()
    empty.write(str(folder / "no_cell.gds"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02not a stream file\n" * 8)


if __name__ == "__main__":
    main(sys.argv[1])
