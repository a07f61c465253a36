# ----------------------------------------------------------------------------
# trefa_caps.py   Drawn input and feedback capacitor banks
# ----------------------------------------------------------------------------
# Units are um. The unit counts and the unit size come from the generated
# netlist spice/trefa_caps.spice, so a change to make_caps.py redraws the
# block. The reader needs no KLayout; klayout.db is imported only to draw.
#
# One array of equal cmim units holds both sides in whole columns, P N N P
# repeated, so that each side is mirror-symmetric and both share the centre.
# The Cf units sit in the centre row on the side's columns nearest the
# middle, in pairs about the centre. Each column's Metal5 bottom plates form
# one strip on GP or GN, and its TopMetal1 top plates are joined down the
# column: P columns leave at the top onto INP, N columns at the bottom onto
# INN. A TopMetal2 spine brings OUTN from below (OUTP from above) onto each
# Cf unit, and a TopMetal2 bypass beside it carries the column's input net
# past the Cf unit. GP and GN run in Metal4 under the Cf row. A ring of
# dummy units, each with both plates on its column's input net, surrounds
# the array; the sign-off drops such shorted dummies from LVS.

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import LAYER, label, new_layout, place, rect, um, variant  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "trefa_caps.spice"
OUT = ROOT / "build" / "gds"
CELL = "trefa_caps"

# Bank name for each (PLUS, MINUS) pair of a unit line
BANKS = {("OUTN", "GP"): "cf_p", ("OUTP", "GN"): "cf_n",
         ("INP", "GP"): "cin_p", ("INN", "GN"): "cin_n"}
SIDE = {"p": {"in": "INP", "g": "GP", "out": "OUTN"},
        "n": {"in": "INN", "g": "GN", "out": "OUTP"}}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


# ============================================================================
# Netlist reader
# ============================================================================
def length_um(text, line):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise NetlistError(f"unit line can't be read (size '{text}'): {line}")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def read_banks(path=NETLIST):
    """Units of each bank and the unit's (w, l) in um, from the subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing (make caps writes it)")

    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    counts = dict.fromkeys(BANKS.values(), 0)
    sizes = set()
    inside = found = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) != 3 or plain[2] != "cap_cmim" or set(params) - {"w", "l"} or len(params) != 2:
                raise NetlistError(f"unit line can't be read (want NAME PLUS MINUS cap_cmim w= l=): {line}")
            bank = BANKS.get((plain[0], plain[1]))
            if bank is None:
                raise NetlistError(f"unit line can't be read (no bank joins {plain[0]} to {plain[1]}): {line}")
            counts[bank] += 1
            sizes.add((length_um(params["w"], line), length_um(params["l"], line)))
        elif inside:
            raise NetlistError(f"line can't be read inside {CELL}: {line}")

    if not found:
        raise NetlistError(f"netlist {path} holds no subcircuit {CELL}")
    empty = [bank for bank, count in counts.items() if count == 0]
    if empty:
        raise NetlistError(f"netlist {path} has no units in bank {', '.join(empty)}")
    if len(sizes) != 1:
        raise NetlistError(f"netlist {path} mixes unit sizes {sorted(sizes)}")
    return counts, sizes.pop()


# ============================================================================
# Floor plan
# ============================================================================
def column_side(c):
    """P N N P repeated: each side's columns are mirror-symmetric."""
    return "p" if c % 4 in (0, 3) else "n"


def plan(counts):
    """Inner columns, inner rows, the Cf row and the kind of each inner slot.

    A slot is 'i' (Cin), 'f' (Cf) or 'd' (a spare, drawn as a dummy).
    """
    need = {s: counts[f"cin_{s}"] + counts[f"cf_{s}"] for s in "pn"}
    most = max(need.values())
    nc = min(range(4, 4 * most + 4, 4), key=lambda n: (abs(n - math.ceil(most / (n // 2))), n))
    nr = math.ceil(most / (nc // 2))
    row_f = nr // 2
    kind = {(c, r): "i" for c in range(nc) for r in range(nr)}

    for s in "pn":
        columns = [c for c in range(nc) if column_side(c) == s]
        left = [c for c in columns if c < nc // 2]
        spare = len(columns) * nr - need[s]
        # Spares leave the column ends in pairs about the centre: the top of a
        # left column with the bottom of its mirror on the right.
        for k in range(spare):
            c, depth = left[(k // 2) % len(left)], k // (2 * len(left))
            slot = (c, nr - 1 - depth) if k % 2 == 0 else (nc - 1 - c, depth)
            if abs(slot[1] - row_f) <= 1:
                raise NetlistError(f"{spare} spare slots a side reach the Cf row; the array can't be planned")
            kind[slot] = "d"
        # Cf units on the side's columns nearest the middle, in the Cf row
        nearest = sorted(columns, key=lambda c: (abs(2 * c - (nc - 1)), c))
        if counts[f"cf_{s}"] > len(nearest):
            raise NetlistError(f"{counts[f'cf_{s}']} Cf units on side {s} exceed its {len(nearest)} columns")
        for c in nearest[:counts[f"cf_{s}"]]:
            kind[(c, row_f)] = "f"
    return nc, nr, row_f, kind


# ============================================================================
# Drawing
# ============================================================================
GAP = 0.7          # Metal5 plate to plate, over M5.f's 0.6
BRIDGE = 2.0       # half width of a TopMetal1 join between two plates
IN_BUS = (3.0, 6.0)
OUT_BUS = (8.0, 11.0)


def draw(counts, size):
    w, l = size
    nc, nr, row_f, inner = plan(counts)
    NC, NR = nc + 2, nr + 2
    px, py = w + 1.2 + GAP, l + 1.2 + GAP          # Metal5 encloses MIM by 0.6
    XR, YT = NC * px, NR * py

    ly, top = new_layout(CELL)
    unit = variant(ly, "cmim", w=um(w), l=um(l))
    plate = unit.dbbox_per_layer(ly.layer(*LAYER["TopMetal1"]))
    tx, ty = plate.width() / 2, plate.height() / 2      # top plate half sizes
    if tx < 5.5:
        raise NetlistError(f"a {w} um unit leaves no room for a Cf spine beside its bypass")

    def xc(i):
        return (i + 0.5) * px

    def yc(j):
        return (j + 0.5) * py

    def cuts(layer, x, y, size, nx, ny, pitch):
        for a in range(nx):
            for b in range(ny):
                cx = x + (a - (nx - 1) / 2) * pitch
                cy = y + (b - (ny - 1) / 2) * pitch
                rect(top, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    # Every full column: its side, its slot kinds bottom to top, and whether
    # its input net leaves at the top (P) or the bottom (N).
    columns = [("p", ["d"] * NR)]
    for c in range(nc):
        columns.append((column_side(c), ["d"] + [inner[(c, r)] for r in range(nr)] + ["d"]))
    columns.append(("n", ["d"] * NR))

    spans = {s: [] for s in "pn"}       # x of columns joined to each input bus
    g_cols = {s: [] for s in "pn"}
    spines = {s: [] for s in "pn"}
    for i, (s, kinds) in enumerate(columns):
        x = xc(i)
        leaves_top = s == "p"
        for j, k in enumerate(kinds):
            place(top, unit, x - w / 2, yc(j) - l / 2)
        # Runs of equal plates: dummies alone, or the active units
        runs = []
        for j, k in enumerate(kinds):
            group = "d" if k == "d" else "a"
            if runs and runs[-1][0] == group:
                runs[-1][2] = j
            else:
                runs.append([group, j, j])
        for group, j0, j1 in runs:
            rect(top, "Metal5", x - w / 2 - 0.6, yc(j0) - l / 2 - 0.6, x + w / 2 + 0.6, yc(j1) + l / 2 + 0.6)
            if group == "a":
                g_cols[s].append(i)
                continue
            # A dummy run's Metal5 joins its TopMetal1 beyond its outer end,
            # 1.15 um from the MIM.
            if j0 > 0 and j1 < NR - 1:
                raise NetlistError(f"dummy run inside column {i} has no outer end")
            outer = +1 if j1 == NR - 1 and (leaves_top or j0 > 0) else -1
            edge = YT if outer > 0 else 0.0
            rect(top, "Metal5", x - BRIDGE, edge - outer * 0.5, x + BRIDGE, edge + outer * 0.9)
            cuts("TopVia1", x, edge + outer * 0.41, 0.42, 2, 1, 1.2)
            rect(top, "TopMetal1", x - BRIDGE, edge - outer * (py / 2 - ty + 0.1), x + BRIDGE, edge + outer * 1.1)
        # TopMetal1 joins between neighbouring plates on the input net
        for j in range(NR - 1):
            if kinds[j] != "f" and kinds[j + 1] != "f":
                rect(top, "TopMetal1", x - BRIDGE, yc(j) + ty - 0.1, x + BRIDGE, yc(j + 1) - ty + 0.1)
        # The input net leaves the column at one end onto its bus.
        end = NR - 1 if leaves_top else 0
        if kinds[end] == "f":
            raise NetlistError(f"column {i} ends on a Cf unit")
        if leaves_top:
            rect(top, "TopMetal1", x - BRIDGE, yc(end) + ty - 0.1, x + BRIDGE, YT + IN_BUS[0] + 1.0)
        else:
            rect(top, "TopMetal1", x - BRIDGE, yc(end) - ty + 0.1, x + BRIDGE, -IN_BUS[0] - 1.0)
        spans[s].append(x)
        # Cf units: the output spine and the input bypass
        rows_f = [j for j, k in enumerate(kinds) if k == "f"]
        for j in rows_f:
            if kinds[j - 1] == "f" or kinds[j + 1] == "f":
                raise NetlistError(f"Cf units touch in column {i}")
            xb = x + tx - 1.47
            rect(top, "TopMetal2", xb - 1.0, yc(j - 1) - 2.0, xb + 1.0, yc(j + 1) + 2.0)
            for jj in (j - 1, j + 1):
                cuts("TopVia2", xb, yc(jj), 0.9, 1, 2, 2.0)
            cuts("TopVia2", x, yc(j), 0.9, 1, 2, 2.0)
        if rows_f:
            if s == "p":        # OUTN from the bottom bus
                rect(top, "TopMetal2", x - 1.0, -OUT_BUS[0] - 0.5, x + 1.0, yc(max(rows_f)) + 2.0)
            else:               # OUTP from the top bus
                rect(top, "TopMetal2", x - 1.0, yc(min(rows_f)) - 2.0, x + 1.0, YT + OUT_BUS[0] + 0.5)
            spines[s].append(x)

    # Input buses: INP above the array, INN below, both labelled at the left
    rect(top, "TopMetal1", 0.0, YT + IN_BUS[0], max(spans["p"]) + BRIDGE, YT + IN_BUS[1])
    rect(top, "TopMetal1", 0.0, -IN_BUS[0], max(spans["n"]) + BRIDGE, -IN_BUS[1])
    label(top, "INP", "TopMetal1", 1.0, YT + sum(IN_BUS) / 2)
    label(top, "INN", "TopMetal1", 1.0, -sum(IN_BUS) / 2)

    # Output buses: OUTP above, OUTN below, labelled at the right
    rect(top, "TopMetal2", min(spines["n"]) - 1.0, YT + OUT_BUS[0], XR, YT + OUT_BUS[1])
    rect(top, "TopMetal2", min(spines["p"]) - 1.0, -OUT_BUS[0], XR, -OUT_BUS[1])
    label(top, "OUTP", "TopMetal2", XR - 1.5, YT + sum(OUT_BUS) / 2)
    label(top, "OUTN", "TopMetal2", XR - 1.5, -sum(OUT_BUS) / 2)

    # GP and GN in Metal4 along the two plate gaps of the Cf row, each
    # reaching up to its own side's strips through one row of Via4 in the gap,
    # away from the MIM edges. Both run under every column and leave at the
    # right.
    jf = row_f + 1
    for s, y in (("p", yc(jf) + py / 2), ("n", yc(jf) - py / 2)):
        xs = [xc(i) for i in g_cols[s]]
        rect(top, "Metal4", min(xs) - w / 2, y - 1.0, XR, y + 1.0)
        for x in xs:
            cuts("Via4", x, y, 0.19, 21, 1, 0.5)
        label(top, SIDE[s]["g"], "Metal4", XR - 1.0, y)

    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{CELL}.gds"
    ly.write(str(path))
    return path, (nc, nr), top.dbbox()


def main():
    try:
        counts, size = read_banks(NETLIST)
        path, grid, box = draw(counts, size)
    except NetlistError as error:
        print(f"trefa_caps.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"trefa_caps.py: {counts} units of {size[0]:g} x {size[1]:g} um in {grid[0]} x {grid[1]} "
          f"plus a dummy ring, {box.width():.1f} x {box.height():.1f} um, wrote {path}")


if __name__ == "__main__":
    main()
