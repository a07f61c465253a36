#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_lef.py   LEF abstract of a drawn cell, from its GDS
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "views" / "lef.tcl"
BBOX = ROOT / "views" / "gds_bbox.py"
PINS = "INP INN OUTP OUTN HPSEL0 HPSEL1 SETTLE IREF VDD VSS"
BBOX_LINE = re.compile(r"^bbox_um = (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
TIMEOUT_S = 600


class ViewError(Exception):
    pass


def kit_file(relative):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ViewError("PDK_ROOT is not set")
    path = Path(kit) / "ihp-sg13g2" / "libs.tech" / relative
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    return path


def run(command, log, environment=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=environment, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ViewError(f"{command[0]} did not run: {error}") from None
    text = result.stdout + result.stderr
    if log:
        Path(log).write_text(text)
    if result.returncode != 0:
        lines = [line for line in text.splitlines() if "error" in line.lower()] or text.splitlines()[-3:]
        raise ViewError(f"{Path(command[0]).name} exited with {result.returncode}: {' '.join(lines)[:300]}")
    return text


def gds_bbox(gds, cell, python):
    """The cell's box in um, read by KLayout."""
    text = run([python, str(BBOX), str(gds), cell], None)
    match = BBOX_LINE.search(text)
    if not match:
        raise ViewError(f"gds_bbox.py printed no box for {cell}")
    return tuple(float(value) for value in match.groups())


def write_lef(gds, cell, out, pins=PINS, python=None):
    python = python or os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise ViewError(f"{gds} is missing")
    box = gds_bbox(gds, cell, python)

    # A LEF left from an earlier run must not pass for this one.
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    environment = dict(os.environ, LEF_GDS=str(gds.resolve()), LEF_CELL=cell, LEF_OUT=str(out.resolve()),
                       LEF_PINS=pins, LEF_BBOX=" ".join(f"{value:.4f}" for value in box))
    magicrc = kit_file("magic/ihp-sg13g2.magicrc")
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
        out.with_suffix(".log"), environment)
    if not out.is_file() or f"MACRO {cell}" not in out.read_text():
        raise ViewError(f"Magic wrote no abstract of {cell} to {out}")
    return box


def main(arguments):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn cell, by Magic")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--pins", default=PINS, help="the cell's pins, in one string")
    options = parser.parse_args(arguments)
    try:
        box = write_lef(options.gds, options.cell, options.out, options.pins)
    except ViewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}: {options.cell}, {box[2] - box[0]:.3f} x {box[3] - box[1]:.3f} um, "
          f"pins {options.pins}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
