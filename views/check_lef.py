#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_lef.py   LEF abstract read back by OpenROAD
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "views"))
from write_lef import PINS, ViewError, gds_bbox  # noqa: E402

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TIMEOUT_S = 300
GRID_UM = 0.005

# Each signal pin's edge, as the channel's floorplan places it
EDGES = {"INP": "left", "INN": "left", "OUTP": "right", "OUTN": "right",
         "HPSEL0": "bottom", "HPSEL1": "bottom", "SETTLE": "bottom", "IREF": "bottom"}

# The one warning that a sound abstract from Magic gives
KNOWN_WARNINGS = [re.compile(r"LEFPARS-2008\).*NOWIREEXTENSIONATPIN")]

READER = """\
if {[catch {read_lef {@TECH@}} message]} { puts "failed: $message"; exit 1 }
if {[catch {read_lef {@LEF@}} message]} { puts "failed: $message"; exit 1 }
set db [ord::get_db]
set master [$db findMaster {@CELL@}]
if {$master eq "NULL"} { puts "failed: no macro @CELL@"; exit 1 }
set dbu [expr {double([[$db getTech] getDbUnitsPerMicron])}]
proc um {value} { global dbu; return [format %.4f [expr {$value / $dbu}]] }
set origin [$master getOrigin]
puts "macro [$master getName] [$master getType]"
puts "size [um [$master getWidth]] [um [$master getHeight]]"
puts "origin [um [lindex $origin 0]] [um [lindex $origin 1]]"
foreach term [$master getMTerms] {
    puts "term [$term getName] [$term getSigType]"
    foreach pin [$term getMPins] {
        foreach box [$pin getGeometry] {
            puts "pin [$term getName] [[$box getTechLayer] getName]\
                [um [$box xMin]] [um [$box yMin]] [um [$box xMax]] [um [$box yMax]]"
        }
    }
}
foreach box [$master getObstructions] {
    puts "obs [[$box getTechLayer] getName] [um [$box xMin]] [um [$box yMin]] [um [$box xMax]] [um [$box yMax]]"
}
puts "done"
"""


class LefError(Exception):
    pass


# ============================================================================
# Reading the abstract through OpenROAD
# ============================================================================
def read_abstract(lef, cell):
    """Macro, pins and obstructions as OpenROAD reads them, in um."""
    lef = Path(lef)
    if not lef.is_file():
        raise LefError(f"{lef} is missing")
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / TECH_LEF).is_file():
        raise LefError(f"the kit's technology LEF {TECH_LEF} is missing under PDK_ROOT")

    script = READER.replace("@TECH@", str(Path(kit) / TECH_LEF)).replace("@LEF@", str(lef.resolve()))
    script = script.replace("@CELL@", cell)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "read.tcl"
        path.write_text(script)
        try:
            result = subprocess.run(["openroad", "-no_init", "-exit", str(path)], capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT_S, cwd=folder)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LefError(f"openroad did not run: {error}") from None
    return parse_output(result.stdout + result.stderr, result.returncode, lef)


def parse_output(text, returncode, source):
    problems = [line for line in text.splitlines()
                if re.search(r"\[(ERROR|WARNING)\b|^failed:|LEFPARS", line)
                and not any(pattern.search(line) for pattern in KNOWN_WARNINGS)]
    if returncode != 0 or problems or "\ndone" not in text:
        shown = "; ".join(problems[:3]) or text.strip()[-300:]
        raise LefError(f"OpenROAD can't read {source} (exit {returncode}): {shown}")

    abstract = {"pins": {}, "types": {}, "obstructions": []}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "macro":
                abstract["name"], abstract["class"] = words[1], words[2]
            elif words[0] == "size":
                abstract["size"] = (float(words[1]), float(words[2]))
            elif words[0] == "origin":
                abstract["origin"] = (float(words[1]), float(words[2]))
            elif words[0] == "term":
                abstract["types"][words[1]] = words[2]
                abstract["pins"].setdefault(words[1], [])
            elif words[0] == "pin":
                abstract["pins"][words[1]].append((words[2], *map(float, words[3:7])))
            elif words[0] == "obs":
                abstract["obstructions"].append((words[1], *map(float, words[2:6])))
        except (IndexError, ValueError, KeyError):
            raise LefError(f"{source}: OpenROAD printed '{line.strip()[:80]}', which can't be read") from None
    if "size" not in abstract or "origin" not in abstract:
        raise LefError(f"{source}: OpenROAD gave no size for the macro")
    return abstract


# ============================================================================
# Checks against the GDS
# ============================================================================
def macro_box(abstract):
    """The macro's box in the frame of its own shapes."""
    width, height = abstract["size"]
    left, bottom = -abstract["origin"][0], -abstract["origin"][1]
    return left, bottom, left + width, bottom + height


def touches(rect, box, edge):
    _, x1, y1, x2, y2 = rect
    left, bottom, right, top = box
    return {"left": abs(x1 - left), "right": abs(x2 - right),
            "bottom": abs(y1 - bottom), "top": abs(y2 - top)}[edge] <= GRID_UM


def problems(abstract, cell, gds_box, pins=PINS, edges=None):
    """Every way in which the abstract differs from the cell as drawn."""
    edges = EDGES if edges is None else edges
    found = []
    if abstract.get("name") != cell:
        found.append(f"the macro is {abstract.get('name')}, not {cell}")
    if abstract.get("class") != "BLOCK":
        found.append(f"the macro's class is {abstract.get('class')}, not BLOCK")

    box = macro_box(abstract)
    for name, lef_value, gds_value in zip(("left", "bottom", "right", "top"), box, gds_box):
        if abs(lef_value - gds_value) > GRID_UM:
            found.append(f"its {name} edge is at {lef_value:.3f} um, the GDS's at {gds_value:.3f} um")

    wanted = pins.split()
    have = sorted(abstract["pins"])
    if sorted(wanted) != have:
        found.append(f"its pins are {' '.join(have)}, not {' '.join(sorted(wanted))}")
    for name in wanted:
        rects = abstract["pins"].get(name, [])
        if not rects:
            found.append(f"pin {name} has no shape")
            continue
        if not any(layer.startswith(("Metal", "TopMetal")) for layer, *_ in rects):
            found.append(f"pin {name} is on no metal")
        edge = edges.get(name)
        if edge and not any(touches(rect, box, edge) for rect in rects):
            found.append(f"pin {name} does not reach the {edge} edge")
    for name in ("VDD", "VSS"):
        if name in wanted and abstract["types"].get(name) not in ("POWER", "GROUND"):
            found.append(f"pin {name} is {abstract['types'].get(name)}, not a supply")

    if not abstract["obstructions"]:
        found.append("it has no obstruction")
    for layer, x1, y1, x2, y2 in abstract["obstructions"]:
        if x1 < box[0] - GRID_UM or y1 < box[1] - GRID_UM or x2 > box[2] + GRID_UM or y2 > box[3] + GRID_UM:
            found.append(f"an obstruction on {layer} leaves the macro")
            break
    return found


def check(lef, gds, cell, pins=PINS, edges=None, python=None):
    python = python or os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    abstract = read_abstract(lef, cell)
    try:
        gds_box = gds_bbox(gds, cell, python)
    except ViewError as error:
        raise LefError(str(error)) from None
    found = problems(abstract, cell, gds_box, pins, edges)
    if found:
        raise LefError(f"{lef}: " + "; ".join(found))
    return abstract


def main(arguments):
    parser = argparse.ArgumentParser(description="Read a LEF abstract back with OpenROAD and check it")
    parser.add_argument("lef", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--pins", default=PINS)
    options = parser.parse_args(arguments)
    try:
        abstract = check(options.lef, options.gds, options.cell, options.pins)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    width, height = abstract["size"]
    print(f"{options.lef}: {options.cell} {width:.3f} x {height:.3f} um, pins {' '.join(sorted(abstract['pins']))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
