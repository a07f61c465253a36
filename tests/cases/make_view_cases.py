#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_view_cases.py   Small labelled channel GDS for the LEF tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# Layer numbers typed in from the kit's layer table, text on purpose 25
METAL1 = 8
METAL2 = 10
METAL3 = 30
TEXT = 25

WIDTH_UM, HEIGHT_UM = 60.0, 40.0

# Pin, metal, stub (x1, y1, x2, y2) at its edge, label point
PINS = [
    ("INP",    METAL2, (0.0, 29.0, 6.0, 30.0),   (1.0, 29.5)),
    ("INN",    METAL2, (0.0, 9.0, 6.0, 10.0),    (1.0, 9.5)),
    ("OUTP",   METAL2, (54.0, 29.0, 60.0, 30.0), (59.0, 29.5)),
    ("OUTN",   METAL2, (54.0, 9.0, 60.0, 10.0),  (59.0, 9.5)),
    ("HPSEL0", METAL2, (20.0, 0.0, 21.0, 6.0),   (20.5, 1.0)),
    ("HPSEL1", METAL2, (24.0, 0.0, 25.0, 6.0),   (24.5, 1.0)),
    ("SETTLE", METAL2, (28.0, 0.0, 29.0, 6.0),   (28.5, 1.0)),
    ("IREF",   METAL2, (32.0, 0.0, 33.0, 6.0),   (32.5, 1.0)),
    ("VDD",    METAL1, (8.0, 37.0, 52.0, 40.0),  (30.0, 38.5)),
    ("VSS",    METAL1, (8.0, 2.0, 16.0, 5.0),    (12.0, 3.5)),
]

# Inner wiring, one net labelled for probing as the drawn channel's are
INNER = [
    (METAL1, (10.0, 12.0, 50.0, 28.0)),
    (METAL3, (15.0, 15.0, 45.0, 25.0)),
    (METAL2, (20.0, 19.0, 40.0, 20.0)),
]
PROBE = ("GP", METAL2, (30.0, 19.5))


def draw(path, cell_name, leave_out=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, metal, box, point in PINS:
        cell.shapes(layout.layer(metal, 0)).insert(db.DBox(*box))
        if name not in leave_out:
            cell.shapes(layout.layer(metal, TEXT)).insert(db.DText(name, *point))
    for metal, box in INNER:
        cell.shapes(layout.layer(metal, 0)).insert(db.DBox(*box))
    name, metal, point = PROBE
    cell.shapes(layout.layer(metal, TEXT)).insert(db.DText(name, *point))
    layout.write(str(path))


def main(arguments):
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    draw(folder / "channel_case.gds", "trefa_channel")
    draw(folder / "channel_no_settle.gds", "trefa_channel", leave_out=("SETTLE",))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
