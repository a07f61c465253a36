# ----------------------------------------------------------------------------
# trefa_pseudores.py   Drawn pseudo-resistors, replica bias and fast settle
# ----------------------------------------------------------------------------
# Units are um. Every device size and net comes from the block's netlist, so
# a change to the netlist redraws the block. Devices stand in rows with their
# gates up and their sources and drains down, each terminal dropping on
# Metal1 to a Metal2 track of its net in the channel beside the row. Nets
# that reach more than one channel are joined by a Metal3 spine at the left.

import math
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import label, new_layout, pcell, place, polycon, rect, um, via, wire  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "trefa_pseudores.spice"
OUT     = ROOT / "build" / "gds"
CELL    = "trefa_pseudores"

MOS_MODELS  = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}
CAP_MODELS  = {"cap_cmim": "cmim"}
SCALE       = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}

FINGER_MAX  = 8.0      # widest finger before a device is folded
GAP         = 0.6      # Activ to Activ in one row
WELL_GAP    = 3.2      # Activ to Activ across two wells
TIE_EVERY   = 24.0     # longest run between two ties (LU.a, LU.b)
TIE_REACH   = 18.0     # longest run with a tie at one end only
PITCH       = 0.8      # track and spine pitch
MARGIN      = 0.6      # row edge to its first track

Device = namedtuple("Device", "name nets model w l ng")


class NetlistError(Exception):
    pass


# ============================================================================
# Netlist reader
# ============================================================================
def length(text, path, name, key):
    """A SPICE length such as 6.4u, returned in um."""
    word = text.lower()
    suffix = word[-1] if word[-1:] in ("m", "u", "n", "p") else ""
    try:
        value = float(word[:len(word) - len(suffix)]) * SCALE[suffix]
    except ValueError:
        raise NetlistError(f"{path}: {name} has {key}={text}, which is no length") from None
    if not value > 0:
        raise NetlistError(f"{path}: {name} has {key}={text}, which is not positive")
    return value


def read_netlist(path=NETLIST, cell=CELL):
    """Every device of the subcircuit cell, by instance name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path} can't be read ({error.strerror})") from None

    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    if not body:
        raise NetlistError(f"{path} holds no subcircuit {cell} with devices")

    devices = {}
    for words in body:
        name = words[0]
        if name[0].lower() != "x":
            raise NetlistError(f"{path}: {name} is no kit device, and nothing can be drawn for it")
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = plain[-1] if plain else ""
        pins = 4 if model in MOS_MODELS else 2 if model in CAP_MODELS else None
        if pins is None:
            raise NetlistError(f"{path}: {name} is a '{model}', which the drawing does not know")
        if len(plain) != pins + 1:
            raise NetlistError(f"{path}: {name} has {len(plain) - 1} nets where {model} has {pins}")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{path}: {name} gives no {key}")
        ng = params.get("ng", "1")
        if not ng.isdigit() or int(ng) < 1:
            raise NetlistError(f"{path}: {name} has ng={ng}, which is no finger count")
        devices[name] = Device(name, tuple(plain[:-1]), model, length(params["w"], path, name, "w"),
                               length(params["l"], path, name, "l"), int(ng))
    return devices


def device(devices, name, model):
    if name not in devices:
        raise NetlistError(f"{NETLIST} has no {name}, which the drawing places")
    found = devices[name]
    if found.model != model:
        raise NetlistError(f"{NETLIST}: {name} is a {found.model}, drawn as a {model}")
    return found


# ============================================================================
# Drawing helpers
# ============================================================================
ly = top = None


def padded_polycon(cell, x, y):
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    polycon(cell, x, y)


# ============================================================================
# Rows
# ============================================================================
def fingers(dev):
    return max(dev.ng, math.ceil(dev.w / FINGER_MAX - 1e-9))


def span(dev):
    return 0.3 + fingers(dev) * (dev.l + 0.38)


class Row:
    """Parts side by side in a cell of their own, Activ bottoms on y = 0.

    up and down hold (x, y, net) of every terminal that leaves the row
    upwards or downwards; bottom and top are the row's outline.
    """

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.x, self.bottom, self.top = 0.0, -0.62, 0.0
        self.up, self.down = [], []
        self.last_tie = 0.0

    def mos(self, dev, gap=GAP):
        """One device, gates joined above the Activ."""
        ng, width = fingers(dev), span(dev)
        finger, pitch = dev.w / ng, dev.l + 0.38
        x = self.x
        pcell(self.cell, MOS_MODELS[dev.model], x, 0.0, w=um(dev.w), l=um(dev.l), ng=str(ng))
        rect(self.cell, "GatPoly", x + 0.34, finger + 0.10, x + width - 0.34, finger + 0.56)
        padded_polycon(self.cell, x + 0.34 + dev.l / 2, finger + 0.33)
        self.up.append((x + 0.34 + dev.l / 2, finger + 0.33, dev.nets[1]))
        for i in range(ng + 1):
            self.down.append((x + 0.15 + i * pitch, 0.2, dev.nets[2] if i % 2 == 0 else dev.nets[0]))
        self.top = max(self.top, finger + 0.62)
        self.x += width + gap
        return x, x + width, finger

    def tie(self, net, kind="ptap1", gap=GAP):
        pcell(self.cell, kind, self.x, 0.0, w="1u", l="1u")
        self.down.append((self.x + 0.5, 0.5, net))
        self.last_tie = self.x
        self.x += 1.0 + gap

    def nmos(self, devices):
        """NMOS devices with a substrate tie at each end and between them."""
        self.tie("VSS")
        for dev in devices:
            if self.x + span(dev) - self.last_tie > TIE_EVERY:
                self.tie("VSS")
            self.mos(dev)
        self.tie("VSS")

    def well(self, net, devices):
        """PMOS devices in one n-well on net, with a tie at its right end and
        between devices where a run would pass TIE_EVERY (LU.a)."""
        start = first = self.x
        self.last_tie = start - (TIE_EVERY - TIE_REACH)
        tallest, end = 1.0, start
        for dev in devices:
            if end > first and self.x + span(dev) - self.last_tie > TIE_EVERY:
                rect(self.cell, "pSD", first - 0.18, -0.4, end + 0.18, tallest + 0.4)
                self.x = end + 0.8
                self.tie(net, "ntap1", gap=0.8)
                first = self.x
            _, end, finger = self.mos(dev)
            tallest = max(tallest, finger)
        rect(self.cell, "pSD", first - 0.18, -0.4, end + 0.18, tallest + 0.4)
        self.x = end + 0.8
        self.tie(net, "ntap1", gap=WELL_GAP)
        right = self.x - WELL_GAP + 0.62
        rect(self.cell, "NWell", start - 0.62, -0.62, right, tallest + 0.62)
        self.top = max(self.top, tallest + 0.62)
        return start - 0.62, right, tallest + 1.24

    def close(self):
        rect(self.cell, "ThickGateOx", -1.0, self.bottom - 0.4, self.x + 0.4, self.top + 0.4)
        self.width = self.x - GAP


def pseudo_resistor_half(name, switch, outer, inner):
    """One pseudo-resistor pair with its settle switch and ties.

    Drawn for the GP side and turned over for the GN side. The input strap
    (GP) runs above the devices and every other terminal leaves downwards,
    so the input meets no wire but its own.
    """
    row = Row(name)
    if (outer.w, outer.l, outer.ng) != (inner.w, inner.l, inner.ng) or outer.ng != 1:
        raise NetlistError(f"{NETLIST}: {outer.name} and {inner.name} must be equal single fingers")
    if outer.nets[1:] != inner.nets[1:]:
        raise NetlistError(f"{NETLIST}: {outer.name} and {inner.name} no longer share gate, middle and well")
    if outer.nets[3] != inner.nets[0]:
        raise NetlistError(f"{NETLIST}: the well of {outer.name} and {inner.name} must sit on {inner.nets[0]}")
    if switch.ng != 1 or switch.nets[0] != outer.nets[0]:
        raise NetlistError(f"{NETLIST}: {switch.name} must be one finger from {outer.nets[0]}")
    net_in, gate = outer.nets[:2]
    net_out = inner.nets[0]
    pitch = outer.l + 0.38
    pair_width = 0.3 + 2 * pitch
    switch_width = 0.3 + switch.l + 0.38
    height = outer.w

    # Substrate tie and settle switch, the switch level with the pair's top
    row.tie(switch.nets[3])
    xs, ys = row.x, height - switch.w
    pcell(row.cell, "nmosHV", xs, ys, w=um(switch.w), l=um(switch.l), ng="1")
    s_out, s_in = xs + 0.15, xs + 0.15 + switch.l + 0.38
    rect(row.cell, "GatPoly", xs + 0.34, ys - 0.56, xs + switch_width, ys - 0.10)
    padded_polycon(row.cell, s_in, ys - 0.33)
    row.down += [(s_out, ys + 0.2, switch.nets[2]), (s_in, ys - 0.33, switch.nets[1])]

    # Pair: one Activ, the middle node is the shared diffusion
    xp = xs + switch_width + 1.4
    pcell(row.cell, "pmosHV", xp, 0.0, w=um(2 * outer.w), l=um(outer.l), ng="2")
    p_in, p_out = xp + 0.15, xp + 0.15 + 2 * pitch
    rect(row.cell, "GatPoly", xp + 0.34, -0.56, xp + 0.34 + pitch + outer.l, -0.10)
    padded_polycon(row.cell, xp + 0.34 + outer.l / 2, -0.33)
    row.down += [(xp + 0.34 + outer.l / 2, -0.33, gate), (p_out, 0.2, net_out)]
    rect(row.cell, "pSD", xp - 0.18, -0.4, xp + pair_width + 0.18, height + 0.4)

    # Input strap
    y_strap = height + 0.35
    for x in (s_in, p_in):
        wire(row.cell, "Metal1", x, height - 0.2, x, y_strap, 0.28)
    wire(row.cell, "Metal1", s_in, y_strap, p_in, y_strap, 0.28)

    # Well tie at the pair's top, strapped to the output column
    x_tap = xp + pair_width + 0.6
    pcell(row.cell, "ntap1", x_tap, height - 1.0, w="1u", l="1u")
    for x in (p_out, x_tap + 0.5):
        wire(row.cell, "Metal1", x, height - 0.2, x, y_strap, 0.28)
    wire(row.cell, "Metal1", p_out, y_strap, x_tap + 0.5, y_strap, 0.28)
    row.x = x_tap + 1.62
    rect(row.cell, "NWell", xp - 0.62, -0.62, row.x, height + 0.62)
    row.top = height + 0.62
    row.close()
    row.label = (net_in, (s_in + p_in) / 2, y_strap)
    row.well_size = (row.x - xp + 0.62, height + 1.24)
    return row


# ============================================================================
# Channels
# ============================================================================
def pack(terminals, spine):
    """Track lines for one side of a channel: nets whose spans are apart share a line."""
    spans = {}
    for x, _, net in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x, spine.get(net, x)), max(high, x))
    lines = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for line in lines:
            if line[-1][2] + 2.0 < low:
                line.append((net, low, high))
                break
        else:
            lines.append([(net, low, high)])
    return lines


def channel(y_top, above, below, spine, tracks):
    """Tracks under one row (its downward terminals) and over the next (its upward ones).

    Returns the y of the next row's top.
    """
    y = y_top - MARGIN
    for terminals in (above, below):
        found = {}
        for line in pack(terminals, spine):
            for net, low, high in line:
                wire(top, "Metal2", low, y, high, y, 0.3)
                found[net] = y
                tracks.setdefault(net, []).append((low, y))
            y -= PITCH
        for x, y_terminal, net in terminals:
            wire(top, "Metal1", x, y_terminal, x, found[net], 0.28)
            via(top, x, found[net], 1, 2)
    return y + PITCH - MARGIN


def moved(terminals, dx, dy, mirror=False):
    return [((-x if mirror else x) + dx, y + dy, net) for x, y, net in terminals]


def place_row(row, dx, dy, mirror=False):
    place(top, row.cell, dx, dy, 180 if mirror else 0, mirror)


# ============================================================================
# Block
# ============================================================================
PORTS = ["GP", "GN", "OUTP", "OUTN", "VCM", "IREP", "HPSEL0", "HPSEL1", "SETTLE", "VDD", "VSS"]
PROBES = ["vsrc", "fast"]


def draw(devices):
    global ly, top
    ly, top = new_layout(CELL)
    wells, placed = {}, set()

    def pick(names, model):
        placed.update(names)
        return [device(devices, name, model) for name in names]

    # Pseudo-resistors and settle switches, one half a side
    halves = [pseudo_resistor_half(f"pr_{side}", *pick([switch], "sg13_hv_nmos"),
                                   *pick([outer, inner], "sg13_hv_pmos"))
              for side, switch, outer, inner in (("gp", "xsp", "xrp1", "xrp2"),
                                                  ("gn", "xsn", "xrn1", "xrn2"))]

    # Loop amplifier, replica and the IREP mirrors
    row_a = Row("replica")
    amplifier = pick(["xma", "xmb"], "sg13_hv_pmos")
    wells["tail"] = row_a.well(amplifier[0].nets[3], amplifier)
    replica = pick(["xmr"], "sg13_hv_pmos")
    wells["replica"] = row_a.well(replica[0].nets[3], replica)
    row_a.well("VDD", pick(["xmt", "xmp0", "xmp1", "xmp3", "xmd1"], "sg13_hv_pmos"))
    row_a.close()

    # Code mirror, timer sources and SETTLE inverter
    row_b = Row("sources")
    row_b.well("VDD", pick(["xmp2", "xmq1", "xmq4", "xmq5", "xsi_p", "xse_p"], "sg13_hv_pmos"))
    row_b.close()

    # Sinks, code switches, loop mirror and settle logic
    row_c = Row("sinks")
    row_c.nmos(pick(["xmn0", "xmc0", "xmc1", "xms1", "xmc2", "xms2", "xmc3", "xms3", "xms4", "xml1",
                     "xml2", "xmd3", "xmq2", "xmq3", "xrd", "xrs", "xrm", "xmq6", "xmq7", "xsi_n",
                     "xse_n"], "sg13_hv_nmos"))
    row_c.close()

    # Timer and ramp MIMs, top plate (the first net) on TopMetal1
    mims = Row("mims")
    for cap in pick(["xct", "xcr1", "xcr2"], "cap_cmim"):
        x = mims.x
        pcell(mims.cell, "cmim", x, 0.0, w=um(cap.w), l=um(cap.l))
        x_top, x_bottom, y_stack = x + 0.4 * cap.w, x + 0.6 * cap.w, cap.l + 2.2
        rect(mims.cell, "TopMetal1", x_top - 2.0, cap.l - 1.0, x_top + 2.0, y_stack + 1.1)
        pcell(mims.cell, "via_stack", x_top, y_stack, b_layer="Metal1", t_layer="TopMetal1", vn_columns=2,
              vn_rows=2, vt1_columns=2, vt1_rows=2)
        rect(mims.cell, "Metal5", x_bottom - 0.5, cap.l, x_bottom + 0.5, y_stack + 0.4)
        pcell(mims.cell, "via_stack", x_bottom, y_stack, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
        mims.up += [(x_top, y_stack, cap.nets[0]), (x_bottom, y_stack, cap.nets[1])]
        mims.top = y_stack + 1.1
        mims.x += cap.w + 3.0
    mims.bottom = -0.6
    unplaced = sorted(set(devices) - placed)
    if unplaced:
        raise NetlistError(f"{NETLIST}: {', '.join(unplaced)} has no place in the drawing")

    # Spines for every net that reaches more than one side of a channel
    rows = [row_a, row_b, row_c]
    sides = [[t for half in halves for t in half.down], row_a.up, row_a.down, row_b.up, row_b.down,
             row_c.up, row_c.down, mims.up]
    count = {}
    for terminals in sides:
        for net in set(net for _, _, net in terminals):
            count[net] = count.get(net, 0) + 1
    spine = {net: 1.0 + i * PITCH for i, net in enumerate(sorted(n for n in count if count[n] > 1))}
    x_rows = 2.0 + len(spine) * PITCH
    centre = x_rows + max(row.width for row in rows) / 2

    # Rows from the top, a channel under each. The well ties of the two halves
    # face each other, and their nBuLay must stand 3.2 um apart (NBL.c).
    tracks = {}
    dx_half = centre - 1.3 - halves[0].x
    place_row(halves[0], dx_half, 0.0)
    place_row(halves[1], 2 * centre - dx_half, 0.0, mirror=True)
    above = moved(halves[0].down, dx_half, 0.0) + moved(halves[1].down, 2 * centre - dx_half, 0.0, True)
    y_top = halves[0].bottom
    for row in rows + [mims]:
        dx = x_rows if row is not mims else 0.0
        y_next = y_top - MARGIN - PITCH * (len(pack(above, spine)) + len(pack(row.up, spine)) - 1) - MARGIN
        dy = y_next - row.top
        channel(y_top, above, moved(row.up, dx, dy), spine, tracks)
        place_row(row, dx, dy)
        above = moved(row.down, dx, dy)
        y_top = dy + row.bottom

    # Spines
    for net, x in spine.items():
        ys = [y for _, y in tracks[net]]
        wire(top, "Metal3", x, min(ys), x, max(ys), 0.3)
        for y in ys:
            via(top, x, y, 2, 3)

    # Labels
    for half, dx, mirror in ((halves[0], dx_half, False), (halves[1], 2 * centre - dx_half, True)):
        net, x, y = half.label
        label(top, net, "Metal1", (-x if mirror else x) + dx, y)
    for net in PORTS[2:] + PROBES:
        if net not in tracks:
            raise NetlistError(f"{NETLIST}: {net} reaches no device")
        if net in spine:
            label(top, net, "Metal3", spine[net], max(y for _, y in tracks[net]))
        else:
            low, y = tracks[net][0]
            label(top, net, "Metal2", low, y)

    OUT.mkdir(parents=True, exist_ok=True)
    ly.write(str(OUT / f"{CELL}.gds"))
    box = top.dbbox()
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um")
    for name, (low, high, height) in wells.items():
        print(f"well {name}: {high - low:.2f} x {height:.2f} um")
    for half in halves:
        print(f"well {half.cell.name}: {half.well_size[0]:.2f} x {half.well_size[1]:.2f} um")


def main():
    try:
        draw(read_netlist())
    except NetlistError as error:
        print(f"trefa_pseudores.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
