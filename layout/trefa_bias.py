# ----------------------------------------------------------------------------
# trefa_bias.py   Drawn bias generator
# ----------------------------------------------------------------------------
# Units are um. Every size comes from spice/trefa_bias.spice. Each MOS PCell
# is turned by 90 degrees, so a device is a column w wide whose gate runs
# upwards, with its source contact at the foot and its drain at the head.

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import label, new_layout, pcell, polycon, rect, um, via, wire  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "trefa_bias.spice"
OUT = ROOT / "build" / "gds"
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}

# Placement plan: a composite X is the pair X_b (bottom) and X_t (top)
SINKS   = ["xref", "xsp", "xsc", "xsa", "xsh", "xsr"]
MASTERS = ["xmp", "xmc", "xvc"]
LEVEL   = ["xva"]
SHIFT   = ["xvb"]
REPLICA = ["xvh"]

GAP   = 0.5     # bottom to top device
TRACK = 0.8     # Metal2 track pitch
LANE  = 2.8     # gate tab and gate line beside each column

ly = top = None


class NetlistError(Exception):
    pass


# ============================================================================
# Netlist reader
# ============================================================================
def size_um(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: size '{text}' can't be read")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_netlist(path=NETLIST, cell="trefa_bias"):
    """Ports and MOS devices of one subcircuit: {name: (nets d g s b, model, w, l, ng)}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")

    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text.strip()))

    ports, devices, inside = None, {}, False
    for number, text in lines:
        words = text.split()
        where = f"{path.name} line {number}"
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword[0] != "x":
            raise NetlistError(f"{where}: '{text}' is no MOS device that the script can place")
        else:
            plain = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
            if len(plain) != 5 or plain[4] not in PCELL:
                raise NetlistError(f"{where}: '{text}' is not four nets and a kit MOS model")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {words[0]} has no w or l")
            if "m" in params:
                raise NetlistError(f"{where}: {words[0]} has m=, which the script does not draw")
            fingers = params.get("ng", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise NetlistError(f"{where}: {words[0]} has a finger count '{fingers}' that can't be read")
            devices[words[0].lower()] = (tuple(plain[:4]), plain[4], size_um(params["w"], where),
                                         size_um(params["l"], where), int(fingers))
    if ports is None:
        raise NetlistError(f"{path.name} holds no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"{path.name}: {cell} holds no devices")
    return ports, devices


# ============================================================================
# Units and common centroid
# ============================================================================
def split_units(devices, groups):
    """Unit width and unit count of each composite in one matched group.

    The widths are cut at their common divisor, halved while more than one
    composite would be left with an odd count, since only one can sit alone
    at the centre.
    """
    widths = [round(devices[name + "_b"][2] * 1000) for name in groups]
    unit = math.gcd(*widths)
    while sum((width // unit) % 2 for width in widths) > 1 and unit % 20 == 0 and unit >= 1000:
        unit //= 2
    return unit / 1000, {name: width // unit for name, width in zip(groups, widths)}


def centroid_order(counts):
    """One row of unit names, mirrored about its centre, a dummy 'd' at each end."""
    halves = {name: count // 2 for name, count in counts.items()}
    half = []
    while any(halves.values()):
        for name in counts:
            if halves[name]:
                half.append(name)
                halves[name] -= 1
    centre = [name for name, count in counts.items() if count % 2]
    return ["d"] + half + centre + half[::-1] + ["d"]


def composite(devices, name):
    """Nets and sizes of a composite, checked for the columns it is drawn in."""
    for part in ("_b", "_t"):
        if name + part not in devices:
            raise NetlistError(f"the netlist has no {name + part}, which the script places")
    (mid, gate, tie, bulk), model, width, length, fingers = devices[name + "_b"]
    (out, gate_top, source_top, bulk_top), model_top, width_top, length_top, fingers_top = devices[name + "_t"]
    if model != model_top or gate != gate_top or bulk != bulk_top or source_top != mid:
        raise NetlistError(f"{name}_b and {name}_t are not one composite (same model, gate and bulk, "
                           f"top source on bottom drain)")
    if abs(width - width_top) > 1e-6 or fingers != fingers_top:
        raise NetlistError(f"{name}_b and {name}_t must have the same width and fingers to share columns")
    return dict(model=model, gate=gate, mid=mid, out=out, tie=tie, bulk=bulk, w=width, ng=fingers,
                lb=length, lt=length_top)


def single(devices, name):
    if name not in devices:
        raise NetlistError(f"the netlist has no {name}, which the script places")
    (out, gate, tie, bulk), model, width, length, fingers = devices[name]
    return dict(model=model, gate=gate, mid=None, out=out, tie=tie, bulk=bulk, w=width, ng=fingers,
                lb=length, lt=None)


def plan(devices):
    """Rows of columns, bottom up: the sinks, the PMOS masters, the level shift and the replica."""
    placed = set()

    def matched(names):
        """Units of one width in common centroid; fingers are cut into units as well."""
        parts = {name: composite(devices, name) for name in names}
        unit, counts = split_units(devices, names)
        if unit < 0.3:
            raise NetlistError(f"{', '.join(names)} split into units of {unit} um, under the 0.3 um the PCells draw")
        columns = []
        for key in centroid_order(counts):
            column = dict(parts[names[0] if key == "d" else key], w=unit)
            column["dummy"] = key == "d"
            columns.append(column)
        placed.update(name + part for name in names for part in ("_b", "_t"))
        return columns

    def alone(names, kind):
        """One column a finger."""
        columns = []
        for name in names:
            column = kind(devices, name)
            columns += [dict(column, w=column["w"] / column["ng"], dummy=False)] * column["ng"]
            placed.update([name] if kind is single else [name + "_b", name + "_t"])
        return columns

    rows = [matched(SINKS), matched(MASTERS) + alone(LEVEL, single), alone(SHIFT, single),
            alone(REPLICA, composite)]
    unplaced = sorted(set(devices) - placed)
    if unplaced:
        raise NetlistError(f"the script does not place {', '.join(unplaced)}")

    for row in rows:
        kinds = {(column["model"], column["tie"], column["bulk"]) for column in row}
        models = {model for model, _, _ in kinds}
        ties = {tie for _, tie, _ in kinds} | {bulk for _, _, bulk in kinds}
        if len(ties) != 1 or len(models) != 1:
            raise NetlistError(f"the row of {', '.join(sorted(models))} needs one model and one "
                               f"source and bulk net, not {', '.join(sorted(ties))}")
    return rows


# ============================================================================
# One row of columns between two ties
# ============================================================================
def draw_row(columns, x0, y0, extra=()):
    """Columns from x0 over a tie whose Activ starts at y0.

    Gate tracks run low over the bottom devices, middle tracks high over
    them and output tracks above the row, then the second tie. Returns the
    Metal2 track of each net, the ties' Metal1 heights and the outline.
    """
    first = columns[0]
    pmos = PCELL[first["model"]].startswith("pmos")
    thick = PCELL[first["model"]].endswith("HV")
    tie = first["tie"]
    y = y0 + (2.2 if pmos else 1.3)

    xs, x = [], x0
    for column in columns:
        xs.append(x)
        x += column["w"] + LANE
    x_end = x - LANE + 2.3

    units = [column for column in columns if not column["dummy"]]
    gates = list(dict.fromkeys(c["gate"] for c in units if c["gate"] != c["out"]))
    mids = list(dict.fromkeys(c["mid"] for c in units if c["mid"]))
    outs = list(dict.fromkeys(c["out"] for c in units)) + list(extra)
    lb_min = min(column["lb"] for column in columns)
    head = max(column["lb"] + 0.68 + (column["lt"] + 0.68 + GAP if column["lt"] else 0) for column in columns)

    track = {("gate", net): y + 1.2 + TRACK * i for i, net in enumerate(gates)}
    track |= {("mid", net): y + lb_min - 0.6 - TRACK * i for i, net in enumerate(mids)}
    track |= {("out", net): y + head + 1.0 + TRACK * i for i, net in enumerate(outs)}
    if mids and gates and track[("mid", mids[-1])] - track[("gate", gates[-1])] < TRACK:
        raise NetlistError(f"bottom devices {lb_min} um long leave no room for {len(gates)} gate "
                           f"and {len(mids)} middle tracks")
    y_tie = y + head + 1.0 + TRACK * (len(outs) - 1) + 1.0

    # Ties, joined at both ends
    kind = "ntap1" if pmos else "ptap1"
    for y_at in (y0, y_tie):
        pcell(top, kind, x0 - 1.0, y_at, w=um(x_end - x0 + 2.0), l="1u")
    for x_at in (x0 - 0.55, x_end + 0.55):
        wire(top, "Metal1", x_at, y0 + 0.5, x_at, y_tie + 0.5, 0.4)
    if pmos:
        rect(top, "NWell", x0 - 2.0, y0 - 1.0, x_end + 2.0, y_tie + 2.0)
        rect(top, "pSD", x0 - 0.45, y - 0.45, x_end + 0.2, y + head + 0.45)
    if thick:
        rect(top, "ThickGateOx", x0 - 2.0, y0 - 1.0, x_end + 2.0, y_tie + 2.0)

    for x, column in zip(xs, columns):
        w, lb, lt = column["w"], column["lb"], column["lt"]
        name = PCELL[column["model"]]
        gx = x + w + 1.93                                       # gate line
        yt = y + lb + 0.68 + GAP
        y_drain = (yt + lt if lt else y + lb) + 0.53

        pcell(top, name, x + w, y, 90, w=um(w), l=um(lb), ng="1")
        rect(top, "Metal1", x, y0 + 0.5, x + w, y + 0.23)       # source on the tie
        ybm = y + 0.34 + lb / 2
        tabs = [ybm]
        if lt:
            pcell(top, name, x + w, yt, 90, w=um(w), l=um(lt), ng="1")
            tabs.append(yt + 0.34 + lt / 2)
        for y_tab in tabs:
            rect(top, "GatPoly", x + w + 0.10, y_tab - 0.2, x + w + 2.18, y_tab + 0.2)
            polycon(top, gx, y_tab)

        y_plate = track[("mid", column["mid"])] - 0.3 if lt and not column["dummy"] else y + lb + 0.45
        if lt:
            rect(top, "Metal1", x, y_plate, x + w, yt + 0.23)   # bottom drain to top source

        if column["dummy"]:                                     # every terminal on the tie
            wire(top, "Metal1", gx, y0 + 0.5, gx, y_drain, 0.26)
            rect(top, "Metal1", x + w - 0.1, y_drain - 0.08, gx + 0.13, y_drain + 0.08)
            if lt:
                rect(top, "Metal1", x + w - 0.1, y + lb + 0.45, gx + 0.13, y + lb + 0.61)
            continue

        gate, out = column["gate"], column["out"]
        reach = [*tabs]
        if ("gate", gate) in track:
            reach.append(track[("gate", gate)])
            via(top, gx, track[("gate", gate)], 1, 2)
        if gate == out:                                         # diode: gate line onto the drain
            reach.append(y_drain)
            rect(top, "Metal1", x + w - 0.1, y_drain - 0.08, gx + 0.13, y_drain + 0.08)
        wire(top, "Metal1", gx, min(reach), gx, max(reach), 0.26)
        if lt:
            via(top, x + w / 2, track[("mid", column["mid"])], 1, 2)
        wire(top, "Metal1", x + w / 2, y_drain - 0.08, x + w / 2, track[("out", out)], 0.28)
        via(top, x + w / 2, track[("out", out)], 1, 2)

    for (role, net), y_at in track.items():
        if role == "mid":
            spots = [x + column["w"] / 2 for x, column in zip(xs, columns)
                     if column["mid"] == net and not column["dummy"]]
            wire(top, "Metal2", min(spots), y_at, max(spots), y_at, 0.44)
        else:
            wire(top, "Metal2", x0 - 1.5, y_at, x_end + 1.5, y_at, 0.44)

    nets = {net: y_at for (role, net), y_at in track.items() if role != "mid"}
    return dict(track=nets, tie=tie, ties=(y0 + 0.5, y_tie + 0.5), x=(x0 - 1.5, x_end + 1.5),
                box=(x0 - 2.0, y0 - 1.0, x_end + 2.0, y_tie + 2.0))


# ============================================================================
# trefa_bias
# ============================================================================
def main():
    global ly, top

    try:
        ports, devices = read_netlist()
        rows = plan(devices)
    except NetlistError as error:
        sys.exit(f"trefa_bias.py: {error}")

    ly, top = new_layout("trefa_bias")

    # Nets of more than one row; those that the sinks lack get a track of
    # their own in the sinks' output channel
    found = {}
    for index, row in enumerate(rows):
        for column in row:
            if not column["dummy"]:
                for net in (column["gate"], column["out"], column["tie"]):
                    found.setdefault(net, set()).add(index)
    shared = [net for net, indices in found.items() if len(indices) > 1]
    extra = [net for net in shared if 0 not in found[net]]

    # Sinks, then the VDD well over their left end, then the two wells on
    # the level shift's source beside it, one above the other
    sinks, masters, shift, replica = rows
    bottom = draw_row(sinks, 2.0, 0.0, extra)
    y_upper = bottom["box"][3] + 3.0
    left = draw_row(masters, bottom["x"][0] + 2.5, y_upper)
    middle = draw_row(shift, left["box"][2] + 5.0, y_upper)
    high = draw_row(replica, left["box"][2] + 5.0, middle["box"][3] + 4.0)
    drawn = [bottom, left, middle, high]
    x_cell = max(row["box"][2] for row in drawn)
    for net, y_at in bottom["track"].items():
        wire(top, "Metal2", bottom["x"][1], y_at, x_cell, y_at, 0.44)

    # Metal3 risers from each upper row down to the channel or the sinks' tie.
    # The replica's risers start from its right end, clear of those of the
    # level shift below it.
    channel = {net: (y_at, 2) for net, y_at in bottom["track"].items()}
    channel[bottom["tie"]] = (bottom["ties"][1], 1)
    for row, start, step in ((left, 0.6, 1.0), (middle, 0.6, 1.0), (high, -0.6, -1.0)):
        points = {net: [(y_at, 2)] for net, y_at in row["track"].items()}
        points.setdefault(row["tie"], []).append((row["ties"][0], 1))
        x_at = (row["x"][0] if step > 0 else row["x"][1]) + start
        for net, ends in points.items():
            if net not in shared or net not in channel:
                continue
            ends.append(channel[net])
            for y_at, lo in ends:
                via(top, x_at, y_at, lo, 3)
            heights = [y_at for y_at, _ in ends]
            wire(top, "Metal3", x_at, min(heights), x_at, max(heights), 0.4)
            x_at += step

    # Port labels
    for port in ports:
        ties = [row for row in drawn if row["tie"] == port]
        if port in bottom["track"]:
            label(top, port, "Metal2", bottom["x"][0] + 0.3, bottom["track"][port])
        elif ties:
            label(top, port, "Metal1", ties[0]["x"][0] + 3.0, ties[0]["ties"][0])
        else:
            sys.exit(f"trefa_bias.py: port {port} is on no channel track or tie")

    os.makedirs(OUT, exist_ok=True)
    ly.write(str(OUT / "trefa_bias.gds"))


if __name__ == "__main__":
    main()
