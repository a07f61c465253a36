# ----------------------------------------------------------------------------
# trefa_channel.py   Drawn channel macro from the five block GDS files
# ----------------------------------------------------------------------------
# Units are um, in the macro's frame unless a name says local. Each block is
# an instance of the cell in its own GDS, and every wire joins pins whose
# local coordinates are read off that block's drawing.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import label, new_layout, pcell, place, rect, via, wire  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "gds"
CELL = "trefa_channel"

# ============================================================================
# Floor plan
# ============================================================================
WIDTH, HEIGHT = 550.0, 348.0
RING  = 3.0     # width of each supply ring
INNER = 4.0     # VDD ring's offset from the edge, inside the VSS ring

# Block: origin of its local frame, rotation, mirror about the local x axis.
# The OTA is mirrored so that GP and GN leave towards the capacitor array,
# and the pseudo-resistors are turned so that their GP and GN straps face it.
BLOCKS = {
    "trefa_caps":      (9.0,    20.0,   0,   False),
    "trefa_pseudores": (316.42, 18.6,   90,  False),
    "trefa_ota":       (471.56, 148.9,  180, True),
    "trefa_cmfb":      (474.12, 144.06, 0,   False),
    "trefa_bias":      (438.0,  18.03,  0,   False),
}

# GP and GN, side by side in Metal3 between the array and the OTA and
# pseudo-resistors
GP_X, GN_X = 305.6, 306.6

# Pseudo-resistor outputs: local x of the via on each output's Metal2 piece,
# the x where its TopMetal2 run leaves, and the y where that run ends (the
# OUTN bus, or the OTA's OUTP plate)
PR_OUTPUTS = {"OUTN": (59.0, 326.0, 10.5),
              "OUTP": (70.67, 332.0, 220.0)}


# ============================================================================
# Blocks
# ============================================================================
def transform(name):
    x, y, rot, mirror = BLOCKS[name]
    return db.DCplxTrans(1, rot, mirror, x, y)


def at(name, x, y):
    """A block's local point in the macro's frame."""
    point = transform(name) * db.DPoint(x, y)
    return point.x, point.y


def load(layout, top, name):
    """The block's cell, copied from its own GDS and placed."""
    path = GDS / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"trefa_channel.py: {path} is missing (make layout builds it)")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise SystemExit(f"trefa_channel.py: {path} holds no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    x, y, rot, mirror = BLOCKS[name]
    place(top, cell, x, y, rot, mirror)
    return transform(name) * cell.dbbox()


def check_floor_plan(boxes):
    inside = db.DBox(INNER + RING + 1.0, INNER + RING + 1.0, WIDTH - INNER - RING - 1.0, HEIGHT - INNER - RING - 1.0)
    names = list(boxes)
    for i, name in enumerate(names):
        if not boxes[name].inside(inside):
            raise SystemExit(f"trefa_channel.py: {name} at {boxes[name]} reaches the supply rings")
        for other in names[i + 1:]:
            if boxes[name].overlaps(boxes[other]):
                raise SystemExit(f"trefa_channel.py: {name} and {other} overlap")


# ============================================================================
# Wiring helpers
# ============================================================================
def top_via(cell, x, y, rows=2):
    """TopVia2 cuts from a TopMetal1 plate or finger up to TopMetal2."""
    half = rows * 1.0
    rect(cell, "TopMetal1", x - 1.0, y - half, x + 1.0, y + half)
    rect(cell, "TopMetal2", x - 1.0, y - half, x + 1.0, y + half)
    for row in range(rows):
        y_cut = y - half + 1.0 + 2.0 * row
        rect(cell, "TopVia2", x - 0.45, y_cut - 0.45, x + 0.45, y_cut + 0.45)


def metal2_to_top(cell, x, y):
    """One Via2 on a Metal2 track, then the kit's stack up to TopMetal1."""
    via(cell, x, y, 2, 3)
    pcell(cell, "via_stack", x, y, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)


def ring_via(cell, x, y, lo, hi, count=2):
    """Cuts in a row along x onto a ring."""
    for k in range(count):
        via(cell, x + 0.6 * (k - (count - 1) / 2), y, lo, hi)


# ============================================================================
# trefa_channel
# ============================================================================
def main():
    layout, top = new_layout(CELL)

    boxes = {name: load(layout, top, name) for name in BLOCKS}
    check_floor_plan(boxes)

    # Supply rings, VSS outside
    for net, d in (("VSS", 0.0), ("VDD", INNER)):
        rect(top, "Metal4", d, d, WIDTH - d, d + RING)
        rect(top, "Metal4", d, HEIGHT - d - RING, WIDTH - d, HEIGHT - d)
        rect(top, "Metal4", d, d, d + RING, HEIGHT - d)
        rect(top, "Metal4", WIDTH - d - RING, d, WIDTH - d, HEIGHT - d)
        label(top, net, "Metal4", d + RING / 2, HEIGHT / 2)
    vss_y, vdd_y = RING / 2, INNER + RING / 2
    vdd_right = WIDTH - INNER - RING / 2
    vss_top = HEIGHT - RING / 2

    # GP and GN
    # Each enters the bus from the array's Metal4 stub, the OTA's Metal2
    # track and the pseudo-resistor's Metal1 strap. No other wire enters the
    # gap between the array and the blocks beside it.
    ends = {}
    for net, x_bus, y_caps, y_pair, x_strap in (("GP", GP_X, 160.8, 31.3, 58.55),
                                                 ("GN", GN_X, 147.4, 32.1, 71.11)):
        x_edge, y = at("trefa_caps", 294.8, y_caps)
        rect(top, "Metal4", x_edge - 0.5, y - 1.0, x_bus + 0.19, y + 1.0)
        via(top, x_bus, y, 3, 4)
        x_end, y_ota = at("trefa_ota", 162.28, y_pair)
        wire(top, "Metal2", x_end, y_ota, x_bus, y_ota, 0.44)
        via(top, x_bus, y_ota, 2, 3)
        x_strap, y_pr = at("trefa_pseudores", x_strap, 6.75)
        wire(top, "Metal1", x_strap, y_pr, x_bus, y_pr, 0.28)
        via(top, x_bus, y_pr, 1, 3)
        heights = (y, y_ota, y_pr)
        wire(top, "Metal3", x_bus, min(heights), x_bus, max(heights), 0.4)
        ends[net] = heights

    # Inputs, TopMetal1 from the array's buses to the left edge
    for net, y_bus in (("INP", 312.7), ("INN", -4.5)):
        x_edge, y = at("trefa_caps", 0.0, y_bus)
        rect(top, "TopMetal1", 0.0, y - 1.5, x_edge + 1.0, y + 1.5)
        label(top, net, "TopMetal1", 1.0, y)

    # Outputs: the array's TopMetal2 buses run on to the right edge, OUTP
    # along the top and OUTN along the bottom.
    bus = {}
    for net, y_bus in (("OUTP", 317.7), ("OUTN", -9.5)):
        x_edge, y = at("trefa_caps", 294.8, y_bus)
        rect(top, "TopMetal2", x_edge - 1.0, y - 1.5, WIDTH, y + 1.5)
        label(top, net, "TopMetal2", WIDTH - 1.5, y)
        bus[net] = y

    # OTA plates: OUTP from the top bus onto the upper OUTP plate, OUTN up
    # the right side onto the CMFB's OUTN plate and across onto the OTA's
    x, y = at("trefa_ota", 101.56, 111.0)
    wire(top, "TopMetal2", x, bus["OUTP"], x, y, 3.0)
    top_via(top, x, y)
    x_cmfb, y_cmfb = at("trefa_cmfb", 57.88, 16.0)
    wire(top, "TopMetal2", x_cmfb, bus["OUTP"], x_cmfb, y_cmfb, 3.0)
    top_via(top, x_cmfb, y_cmfb)
    x_cmfb, y_cmfb = at("trefa_cmfb", 45.88, 43.6)
    x_ota, y_ota = at("trefa_ota", 21.56, 101.0)
    wire(top, "TopMetal2", x_cmfb, bus["OUTN"], x_cmfb, y_ota, 3.0)
    wire(top, "TopMetal2", x_cmfb, y_ota, x_ota, y_ota, 3.0)
    top_via(top, x_cmfb, y_cmfb)
    top_via(top, x_ota, y_ota)

    # Pseudo-resistor outputs: each Metal2 piece rises to a TopMetal1 finger,
    # and a TopMetal2 run takes it to the OUTN bus or the OTA's OUTP plate.
    for net, (y_local, x_run, y_end) in PR_OUTPUTS.items():
        x, y = at("trefa_pseudores", y_local, -3.62)
        metal2_to_top(top, x, y)
        rect(top, "TopMetal1", x - 1.0, y - 1.0, x_run + 1.0, y + 1.0)
        top_via(top, x_run, y, rows=1)
        wire(top, "TopMetal2", x_run, y, x_run, y_end, 3.0)
    top_via(top, PR_OUTPUTS["OUTP"][1], PR_OUTPUTS["OUTP"][2])

    # HPSEL0, HPSEL1 and SETTLE: the pins on the bottom edge
    # The select lines drop in Metal4 through the pseudo-resistor block, far
    # from its GP and GN straps, and cross the rings in Metal3.
    for net, (x_local, y_local), x_pin in (("HPSEL0", (32.83, -50.1), 360.0),
                                           ("HPSEL1", (41.49, -50.9), 374.0)):
        x, y = at("trefa_pseudores", x_local, y_local)
        via(top, x, y, 2, 4)
        wire(top, "Metal4", x, y, x, 16.5, 0.4)
        via(top, x, 16.5, 3, 4)
        wire(top, "Metal3", x, 16.5, x_pin, 16.5, 0.4)
        wire(top, "Metal3", x_pin, 0.2, x_pin, 16.5, 0.4)
        label(top, net, "Metal3", x_pin, 1.5)
    x, y = at("trefa_pseudores", 1.8, -33.58)
    wire(top, "Metal3", x, 0.19, x, y, 0.38)
    label(top, "SETTLE", "Metal3", x, 1.5)

    # Bias currents and VCM
    # VCM and IREP leave the bias block's left end and run to the
    # pseudo-resistor spines under the block, IBP rises between the two
    # blocks onto the OTA's tail mirror.
    x_left, _ = at("trefa_bias", 0.28, 0.0)
    for net, y_track, x_drop, y_run, (x_spine, y_spine), hop in (
            ("IREP", 30.16, 435.2, 15.2, (1.0, -25.08), 3),
            ("VCM",  29.36, 436.0, 14.4, (2.6, -13.58), 4)):
        _, y = at("trefa_bias", 0.0, y_track)
        wire(top, "Metal2", x_left, y, x_drop, y, 0.3)
        via(top, x_drop, y, 2, 3)
        wire(top, "Metal3", x_drop, y, x_drop, y_run, 0.4)
        via(top, x_drop, y_run, 2, 3)
        x, y = at("trefa_pseudores", x_spine, y_spine)
        wire(top, "Metal2", x_drop, y_run, x, y_run, 0.3)
        via(top, x, y_run, 2, hop)
        wire(top, f"Metal{hop}", x, y_run, x, y, 0.4)
        via(top, x, y, 3, hop)
    _, y = at("trefa_bias", 0.0, 26.96)
    x_ota, y_ota = at("trefa_ota", 79.56, 14.2)
    wire(top, "Metal2", x_left, y, 436.8, y, 0.3)
    via(top, 436.8, y, 2, 3)
    wire(top, "Metal3", 436.8, y, 436.8, 146.2, 0.4)
    wire(top, "Metal3", 436.8, 146.2, x_ota, 146.2, 0.4)
    wire(top, "Metal3", x_ota, 146.2, x_ota, y_ota, 0.4)
    via(top, x_ota, y_ota, 2, 3)

    # IBPC and VCM rise straight from the bias block into the CMFB; VCM
    # joins the bottom of the CMFB's own VCM spine.
    x, y = at("trefa_bias", 67.12, 27.76)
    x_cmfb, y_cmfb = at("trefa_cmfb", 29.0, 8.2)
    via(top, x, y, 2, 3)
    wire(top, "Metal3", x, y, x, y_cmfb, 0.4)
    via(top, x, y_cmfb, 2, 3)
    wire(top, "Metal2", x, y_cmfb, x_cmfb, y_cmfb, 0.44)
    x, y = at("trefa_bias", 36.72, 29.36)
    _, y_spine = at("trefa_cmfb", 0.6, 24.6)
    via(top, x, y, 2, 3)
    wire(top, "Metal3", x, y, x, y_spine, 0.4)

    # VCMFB, straight across from the OTA to the CMFB
    x_ota, y = at("trefa_ota", 0.58, 26.56)
    x_cmfb, _ = at("trefa_cmfb", 2.5, 31.4)
    wire(top, "Metal2", x_ota, y, x_cmfb, y, 0.44)

    # IREF: the pin on the bottom edge, from the bias block's right end
    x, y = at("trefa_bias", 75.48, 26.16)
    via(top, x, y, 2, 3)
    wire(top, "Metal3", x, 0.2, x, y, 0.4)
    label(top, "IREF", "Metal3", x, 1.5)

    # VDD straps
    # One Metal4 line joins the OTA and CMFB in the gap under the OTA, and
    # reaches the right side of the ring past the bias block, which it feeds
    # from above. The pseudo-resistors take VDD from the bottom of the ring.
    x_ota, y_ota = at("trefa_ota", 88.47, 1.3)
    x_cmfb, y_cmfb = at("trefa_cmfb", 20.0, 3.3)
    x_bias, y_bias = at("trefa_bias", 20.0, 68.7)
    y_line, x_down, y_cross = 147.6, 497.0, 100.0
    via(top, x_ota, y_ota, 1, 4)
    via(top, x_cmfb, y_cmfb, 1, 4)
    via(top, x_bias, y_bias, 1, 4)
    wire(top, "Metal4", x_ota, y_ota, x_ota, y_line, 1.0)
    wire(top, "Metal4", x_ota, y_line, x_down, y_line, 1.0)
    wire(top, "Metal4", x_down, y_line, x_down, y_cross, 1.0)
    wire(top, "Metal4", x_bias, y_cross, vdd_right, y_cross, 1.0)
    wire(top, "Metal4", x_bias, y_bias, x_bias, y_cross, 1.0)
    x, y = at("trefa_pseudores", 3.4, -69.58)
    wire(top, "Metal4", x, vdd_y, x, y, 1.0)
    via(top, x, y, 3, 4)

    # VSS straps
    # The OTA's MIM sheet joins the top of the ring in Metal5, the
    # pseudo-resistor and bias blocks the bottom in Metal3 under the VDD
    # ring. The CMFB takes VSS from the OTA's substrate ring beside it.
    x, y = at("trefa_ota", 21.56, 130.0)
    rect(top, "Metal5", x - 2.0, y, x + 2.0, HEIGHT)
    for k in range(3):
        ring_via(top, x, vss_top - 0.8 + 0.8 * k, 4, 5, count=5)
    x, y = at("trefa_pseudores", 4.2, -71.74)
    ring_via(top, x, vss_y, 3, 4, count=1)
    wire(top, "Metal3", x, vss_y, x, y, 0.38)
    x, y = at("trefa_bias", 40.0, 0.5)
    ring_via(top, x, vss_y, 3, 4)
    wire(top, "Metal3", x, vss_y, x, y, 0.4)
    via(top, x, y, 1, 3)
    x_ota, y = at("trefa_ota", 1.1, 11.1)
    x_cmfb, _ = at("trefa_cmfb", 1.6, 0.0)
    via(top, x_ota, y, 1, 2)
    wire(top, "Metal2", x_ota, y, x_cmfb, y, 0.3)
    via(top, x_cmfb, y, 2, 3)

    GDS.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS / f"{CELL}.gds"))
    box = top.dbbox()
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um, GP bus {min(ends['GP']):.1f} to "
          f"{max(ends['GP']):.1f} um, GN bus {min(ends['GN']):.1f} to {max(ends['GN']):.1f} um")


if __name__ == "__main__":
    main()
