#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py   LU.b and wide-metal spacing measured on a GDS
# ----------------------------------------------------------------------------

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LU_B_UM       = 20.0
CIRCLE_POINTS = 256

# Rule, layer, line wider than (um), parallel run above (um), min space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M1.f",   "Metal1",   10.00, 10.0,  0.60),
    ("M2.f",   "Metal2",   10.00, 10.0,  0.60),
    ("M3.f",   "Metal3",   10.00, 10.0,  0.60),
    ("M4.f",   "Metal4",   10.00, 10.0,  0.60),
    ("M5.f",   "Metal5",   10.00, 10.0,  0.60),
    ("TM2.bR", "TopMetal2", 5.00, 50.0,  5.00),
]

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
FRONT  = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block"]


class Unmeasurable(Exception):
    pass


# ============================================================================
# Kit layer map
# ============================================================================
def kit_layers():
    """Layer and datatype of every named layer in the kit's layer properties."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unmeasurable("PDK_ROOT is not set, so the kit's layer map can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise Unmeasurable(f"the kit's layer map {path} is missing")

    try:
        entries = list(ElementTree.parse(path).iter("properties"))
    except ElementTree.ParseError as error:
        raise Unmeasurable(f"the kit's layer map {path} can't be read ({error})")

    layers = {}
    for entry in entries:
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))

    wanted = {name if "." in name else f"{name}.drawing" for name in FRONT + METALS}
    missing = sorted(wanted - set(layers))
    if missing:
        raise Unmeasurable(f"the kit's layer map {path} lacks {', '.join(missing)}")
    return layers


# ============================================================================
# Geometry helpers
# ============================================================================
def um(value, dbu):
    return f"{value * dbu:.3f}"


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


class TieCover:
    """Area within a radius of the substrate ties, cached by radius."""

    def __init__(self, ties):
        # Split the ties into convex parts, because the Minkowski sum of a
        # polygon with holes (a tie ring) is some twenty times slower.
        self.parts = db.Region()
        self.parts.merged_semantics = False
        for polygon in ties.each():
            for part in polygon.decompose_convex():
                self.parts.insert(part)
        self.box = ties.bbox()
        self.cache = {}

    def grown(self, radius):
        if radius not in self.cache:
            self.cache[radius] = self.parts.minkowski_sum(circle(radius)).merged()
        return self.cache[radius]

    def covers(self, target, radius):
        return (target - self.grown(radius)).is_empty()

    def farthest(self, target, low=0):
        """Largest distance, in dbu, from a point of target to the nearest tie."""
        box = target.bbox() + self.box
        high = math.ceil(math.hypot(box.width(), box.height())) + 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.covers(target, middle):
                high = middle
            else:
                low = middle
        return high


def run_along(segment, other):
    """Length of segment projected on other, clipped to other's extent."""
    length = other.length()
    if length == 0:
        return 0.0
    ux = (other.p2.x - other.p1.x) / length
    uy = (other.p2.y - other.p1.y) / length
    ends = [(point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy
            for point in (segment.p1, segment.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def where(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# ============================================================================
# LU.b
# ============================================================================
def check_latchup(cell_name, shapes, dbu, has_metal):
    """Print the LU.b line and the far N+ pieces; return True when it fails."""
    label = f"LU.b    {cell_name}"
    activ = shapes("Activ.drawing")
    if activ.is_empty() and has_metal:
        print(f"{label}  nothing to judge: no Activ in the cell, wiring and MIM only")
        return False
    if activ.is_empty():
        print(f"{label}  not measurable: no Activ shapes in the cell")
        return True

    nwell = shapes("NWell.drawing")
    psd = shapes("pSD.drawing")
    nplus = (activ - psd - shapes("nSD.block") - nwell).merged()
    ties = ((activ & psd) - nwell - shapes("PWell.block")).merged()
    if nplus.is_empty():
        print(f"{label}  nothing to judge: no N+ active outside an n-well")
        return False

    if ties.is_empty():
        pieces = list(nplus.each())
        print(f"{label}  violations = {len(pieces)}  worst_um = none  (no substrate tie in the cell)")
        for piece in pieces:
            print(f"  LU.b  {cell_name}  N+ at {where(piece.bbox(), dbu)} has no tie")
        return True

    cover = TieCover(ties)
    limit = round(LU_B_UM / dbu)
    far = (nplus - cover.grown(limit)).merged()
    worst = cover.farthest(nplus)
    pieces = list(far.each())
    print(f"{label}  violations = {len(pieces)}  worst_um = {um(worst, dbu)}")
    for piece in pieces:
        distance = cover.farthest(db.Region(piece), limit)
        print(f"  LU.b  {cell_name}  N+ at {where(piece.bbox(), dbu)} lies {um(distance, dbu)} um from a tie")
    return bool(pieces)


# ============================================================================
# Wide-metal spacing
# ============================================================================
def check_wide(rule, cell_name, metal, layer_name, width, run, space, dbu):
    """Print one wide-metal line and its violations; return True when it fails."""
    label = f"{rule:<7} {cell_name}"
    if metal.is_empty():
        print(f"{label}  nothing to judge: no {layer_name} shapes")
        return False

    half = round(width / 2 / dbu)
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        print(f"{label}  nothing to judge: no {layer_name} line wider than {width:g} um")
        return False

    # A wide line's edges lie on the opened region, so a one-unit margin catches them.
    wide_margin = wide.sized(1)
    run_dbu = run / dbu
    space_dbu = round(space / dbu)
    window = 2 * space_dbu
    pairs = metal.space_check(window, False, db.Metrics.Projection, None, round(run_dbu), None, True)

    found = []
    for pair in pairs.each():
        best_run = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for segment in db.Edges([edge]).inside_part(wide_margin).merged().each():
                best_run = max(best_run, run_along(segment, other))
        if best_run > run_dbu:
            found.append((pair.distance(), best_run, pair.bbox()))

    if not found:
        print(f"{label}  violations = 0  worst_um = none  "
              f"(no line beside a wide {layer_name} line within {2 * space:g} um over {run:g} um)")
        return False

    violations = sorted((item for item in found if item[0] < space_dbu), key=lambda item: item[:2])
    worst = min(item[0] for item in found)
    print(f"{label}  violations = {len(violations)}  worst_um = {um(worst, dbu)}")
    for distance, length, box in violations:
        print(f"  {rule}  {cell_name}  space {um(distance, dbu)} um over {um(length, dbu)} um "
              f"at {where(box, dbu)}")
    return bool(violations)


# ============================================================================
# Cells and files
# ============================================================================
def check_cell(layout, cell, layers):
    dbu = layout.dbu

    def shapes(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    metals = {name: shapes(f"{name}.drawing") for name in METALS}
    has_metal = not all(region.is_empty() for region in metals.values())
    failed = check_latchup(cell.name, shapes, dbu, has_metal)

    if not has_metal:
        for rule, *_ in WIDE_RULES:
            print(f"{rule:<7} {cell.name}  not measurable: no shapes on Metal1 to TopMetal2")
        return True

    for rule, layer_name, width, run, space in WIDE_RULES:
        failed |= check_wide(rule, cell.name, metals[layer_name], layer_name, width, run, space, dbu)
    return failed


def read_gds(path):
    if not path.is_file():
        raise Unmeasurable(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unmeasurable(f"{path} can't be read ({str(error).splitlines()[0]})")
    if not list(layout.top_cells()):
        raise Unmeasurable(f"{path} holds no top cell")
    return layout


def main(arguments):
    if not arguments:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    try:
        layers = kit_layers()
    except Unmeasurable as error:
        print(f"ERROR  {error}")
        return 1

    failed = False
    for name in arguments:
        path = Path(name)
        try:
            layout = read_gds(path)
        except Unmeasurable as error:
            print(f"ERROR  {error}")
            failed = True
            continue
        for cell in layout.top_cells():
            failed |= check_cell(layout, cell, layers)

    print("RULES FAIL" if failed else "RULES PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
