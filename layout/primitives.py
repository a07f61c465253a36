# ----------------------------------------------------------------------------
# primitives.py   Shapes, vias, PCells and labels for the layout scripts
# ----------------------------------------------------------------------------
# Units are um. Each function draws into the cell that it is given, and
# nothing here decides where anything goes.

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
LABEL_TYPE = 25
LIBRARY    = "SG13_dev"

# klayout.db is imported by new_layout, so that the scripts' netlist readers
# load where KLayout is missing.
db = None


# ============================================================================
# Layout
# ============================================================================
def new_layout(name):
    """An empty sg13g2 layout at 1 nm and its top cell."""
    global db
    import klayout.db
    db = klayout.db
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def um(value):
    """A PCell length parameter, such as '2.5u'."""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# ============================================================================
# Shapes
# ============================================================================
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def wire(cell, layer, x1, y1, x2, y2, w):
    """A straight wire between two points, w wide, ending w/2 past each."""
    rect(cell, layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def via(cell, x, y, lo, hi):
    """One cut per level from Metal<lo> to Metal<hi>, with a 0.38 um pad on each metal."""
    for n in range(lo, hi + 1):
        rect(cell, f"Metal{n}", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        if n < hi:
            rect(cell, f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def polycon(cell, x, y):
    """A contact from a poly bar to Metal1."""
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def label(cell, text, layer, x, y):
    """A net name on the label purpose of a metal."""
    cell.shapes(cell.layout().layer(LAYER[layer][0], LABEL_TYPE)).insert(db.DText(text, x, y))


# ============================================================================
# Instances
# ============================================================================
def variant(layout, name, **params):
    """One variant of a kit PCell, such as variant(layout, 'cmim', w='2u', l='2u')."""
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} can't be made (is KLAYOUT_PATH set to the kit?)")
    return cell


def place(cell, child, x, y, rot=0, mirror=False):
    """An instance of child, turned by rot degrees after a mirror about the x axis."""
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rot, mirror, x, y)))


def pcell(cell, name, x, y, rot=0, **params):
    place(cell, variant(cell.layout(), name, **params), x, y, rot)
