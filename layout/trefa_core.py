# ----------------------------------------------------------------------------
# trefa_core.py   Drawn OTA and CMFB core
# ----------------------------------------------------------------------------
# Units are um. A MOS PCell's origin is the lower left corner of its Activ,
# and its contact columns lie 0.15 + k (l + 0.38) from there.

import os
import klayout.db as db

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopMetal1": (126, 0)}
ly = top = None


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def begin(name):
    global ly, top
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)


def pcell(name, x, y, rot=0, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, False, x, y)))


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def wire(layer, x1, y1, x2, y2, w):
    """A straight wire between two points, w wide, ending w/2 past each."""
    rect(layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def via(x, y, lo, hi):
    """One cut per level from Metal<lo> to Metal<hi>, with a 0.38 um pad on each metal."""
    for n in range(lo, hi + 1):
        rect(f"Metal{n}", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        if n < hi:
            rect(f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def polycon(x, y):
    """A contact from a poly bar to Metal1."""
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def label(text, metal, x, y):
    top.shapes(ly.layer(LAYER[metal][0], 25)).insert(db.DText(text, x, y))


def finish():
    os.makedirs(OUT, exist_ok=True)
    ly.write(os.path.join(OUT, top.name + ".gds"))


# ============================================================================
# Two rows of hv PMOS units in one n-well
# ============================================================================
def pmos_rows(x0, y0, w, ng, lb, lt, pitch, units, nets, mids, gates, outs):
    """Bottom devices (lb) in one row and top devices (lt) centred above them.

    Each key in units names its (gate, middle, output) nets in nets, and 'd'
    is a dummy tied to the well. The middle and gate tracks run between the
    rows, the output tracks above. Returns the y of each net's Metal2 track
    and the right end of the Activ.
    """
    wf = w / ng
    wb, wt = 0.3 + ng * (lb + 0.38), 0.3 + ng * (lt + 0.38)
    dx = (wb - wt) / 2
    xg = dx + 0.34 + lt / 2                          # gate line, over the first top gate
    yb = y0 + 2.2
    yt = yb + wf + 4.4
    ytn = yt + wf + 3.0
    x_end = x0 + (len(units) - 1) * pitch + wb
    track = dict(zip(mids + gates, [yb + wf + 1.0 + 0.8 * i for i in range(4)]))
    track |= dict(zip(outs, [yt + wf + 1.0 + 0.8 * i for i in range(2)]))
    for y in (y0, ytn):
        pcell("ntap1", x0 - 1.0, y, w=um(x_end - x0 + 2.0), l="1u")
    for x in (x0 - 0.55, x_end + 0.55):
        wire("Metal1", x, y0 + 0.5, x, ytn + 0.5, 0.4)
    rect("NWell", x0 - 2.0, y0 - 1.0, x_end + 2.0, ytn + 2.0)
    rect("ThickGateOx", x0 - 2.0, y0 - 1.0, x_end + 2.0, ytn + 2.0)
    rect("pSD", x0 - 0.2, yb - 0.45, x_end + 0.2, yt + wf + 0.45)
    for k, key in enumerate(units):
        xb = x0 + k * pitch
        xt = xb + dx
        pcell("pmosHV", xb, yb, w=um(w), l=um(lb), ng=str(ng))
        pcell("pmosHV", xt, yt, w=um(w), l=um(lt), ng=str(ng))
        cb = [xb + 0.15 + i * (lb + 0.38) for i in range(ng + 1)]
        ct = [xt + 0.15 + i * (lt + 0.38) for i in range(ng + 1)]
        bar_b = (xb + 0.34, xb + 0.34 + (ng - 1) * (lb + 0.38) + lb)
        bar_t = (xt + 0.34, xt + 0.34 + (ng - 1) * (lt + 0.38) + lt)
        if key == "d":                               # every terminal on the well
            rect("GatPoly", bar_b[0], yb - 0.56, bar_b[1], yb - 0.10)
            rect("GatPoly", bar_t[0], yt + wf + 0.10, bar_t[1], yt + wf + 0.56)
            polycon(xb + xg, yb - 0.33)
            polycon(xb + xg, yt + wf + 0.33)
            wire("Metal1", xb + xg, yb - 0.33, xb + xg, y0 + 0.5, 0.26)
            wire("Metal1", xb + xg, yt + wf + 0.33, xb + xg, ytn + 0.5, 0.26)
            for c in cb:
                wire("Metal1", c, yb + 0.2, c, y0 + 0.5, 0.28)
            for c in ct:
                wire("Metal1", c, yt + wf - 0.2, c, ytn + 0.5, 0.28)
            continue
        gate, mid, out = nets[key]                   # one gate line for both devices
        rect("GatPoly", bar_b[0], yb + wf + 0.10, bar_b[1], yb + wf + 0.56)
        rect("GatPoly", bar_t[0], yt - 0.56, bar_t[1], yt - 0.10)
        polycon(xb + xg, yb + wf + 0.33)
        polycon(xb + xg, yt - 0.33)
        wire("Metal1", xb + xg, yb + wf + 0.33, xb + xg, yt - 0.33, 0.26)
        via(xb + xg, track[gate], 1, 2)
        for i, c in enumerate(cb):
            if i % 2:
                wire("Metal1", c, yb + wf - 0.2, c, track[mid], 0.28)
                via(c, track[mid], 1, 2)
            else:
                wire("Metal1", c, yb + 0.2, c, y0 + 0.5, 0.28)
        for i, c in enumerate(ct):
            y = track[out] if i % 2 else track[mid]
            wire("Metal1", c, yt + (wf - 0.2 if i % 2 else 0.2), c, y, 0.28)
            via(c, y, 1, 2)
    for y in track.values():
        wire("Metal2", x0 - 1.5, y, x_end + 1.5, y, 0.44)
    return track, x_end


# ============================================================================
# trefa_ota
# ============================================================================
begin("trefa_ota")

# Input pair: four units a side in ABBA BAAB, a dummy at each end, one
# n-well on the tail. p is the GP side (inp_m, OUTN), n the GN side.
PX, PY = 66.0, 16.5
pair, pair_end = pmos_rows(PX, PY, w=20, ng=2, lb=4, lt=2, pitch=9.5, units="dpnnpnppnd",
                           nets={"p": ("GP", "inp_m", "OUTN"), "n": ("GN", "inn_m", "OUTP")},
                           mids=["inp_m", "inn_m"], gates=["GP", "GN"], outs=["OUTN", "OUTP"])
for net in ("GP", "GN"):
    label(net, "Metal2", pair_end + 1.2, pair[net])
label("tail", "Metal1", PX - 0.55, PY + 6.0)

# Tail: self-cascode lv PMOS in its own n-well at VDD, under the pair's left
# end. The top device's drain rises straight onto the pair's lower ntap.
TX, TY = PX + 0.47, PY - 13.5
pcell("ntap1", TX - 1.0, TY - 2.2, w=um(27.12), l="1u")
rect("NWell", TX - 2.0, TY - 2.7, TX + 27.12, TY + 10.62)
rect("pSD", TX - 0.2, TY - 0.35, TX + 25.32, TY + 10.35)
pcell("pmos", TX, TY, w="20u", l="1u", ng="2")                 # xtail_t
pcell("pmos", TX + 4.06, TY, w="20u", l="10u", ng="2")         # xtail_b
rect("GatPoly", TX + 0.34, TY + 10.10, TX + 2.72, TY + 10.56)
rect("GatPoly", TX + 4.40, TY + 10.10, TX + 24.78, TY + 10.56)
for x in (TX + 0.84, TX + 9.40):
    polycon(x, TY + 10.33)
    wire("Metal1", x, TY + 10.33, x, TY + 11.2, 0.26)
    via(x, TY + 11.2, 1, 2)
for x in (TX + 0.15, TX + 2.91, TX + 14.59):                    # tail_m
    wire("Metal1", x, TY + 9.8, x, TY + 12.0, 0.28)
    via(x, TY + 12.0, 1, 2)
for x in (TX + 4.21, TX + 24.97):                               # VDD
    wire("Metal1", x, TY + 0.2, x, TY - 1.7, 0.28)
wire("Metal1", TX + 1.53, TY + 9.8, TX + 1.53, PY + 0.5, 0.28)  # tail
wire("Metal2", TX - 0.5, TY + 11.2, TX + 27.0, TY + 11.2, 0.44)
wire("Metal2", TX, TY + 12.0, TX + 14.59, TY + 12.0, 0.44)
wire("Metal1", TX + 20.0, TY - 1.7, TX + 24.0, TY - 1.7, 0.5)
label("IBP", "Metal2", TX + 26.7, TY + 11.2)
label("VDD", "Metal1", TX + 22.0, TY - 1.7)

# NMOS loads and the VCMFB diode, 5:5:1 with a dummy at each end. The PCells
# are turned so that the 32 um bottom gates run upwards. Each column is a
# 1.6/32 unit under a 3.2/4 unit, and the gate line beside it joins both gates.
# The middle and output tracks run over the devices, which keeps the ties
# above and below the rows within 20 um of every part of the long gates (LU.b).
LX, PL = 2.6, 4.4
YTL = pair["OUTN"] - 1.5
YBL = YTL - 0.5 - 32.68
ybm, ytm = YBL + 16.34, YTL + 2.34                              # gate tab heights
mid_track = {"p": YBL + 30.6, "n": YBL + 31.4}
out_track = {"p": pair["OUTN"], "n": pair["OUTP"]}
for k, key in enumerate("dpnnppxnnpnpd"):
    x = LX + k * PL
    pcell("nmosHV", x + 1.6, YBL, 90, w="1.6u", l="32u", ng="1")
    pcell("nmosHV", x + 3.2, YTL, 90, w="3.2u", l="4u", ng="1")
    rect("GatPoly", x + 1.70, ybm - 0.2, x + 3.78, ybm + 0.2)
    rect("GatPoly", x + 3.30, ytm - 0.2, x + 3.78, ytm + 0.2)
    polycon(x + 3.53, ybm)
    polycon(x + 3.53, ytm)
    rect("Metal1", x, YBL - 0.8, x + 1.6, YBL + 0.23)                       # VSS
    rect("Metal1", x, YBL + 30.2, x + 1.6, YTL + 0.23)                      # bottom drain to top source
    if key in "pn":
        wire("Metal1", x + 3.53, ybm, x + 3.53, ytm, 0.26)
        via(x + 3.53, ybm + 0.8, 1, 2)
        via(x + 0.8, mid_track[key], 1, 2)
        wire("Metal1", x + 1.6, YTL + 4.5, x + 1.6, out_track[key], 0.28)
        via(x + 1.6, out_track[key], 1, 2)
    else:                                                                   # drain on the gate line
        wire("Metal1", x + 3.53, YBL - 0.8 if key == "d" else ybm, x + 3.53, YTL + 4.53, 0.26)
        rect("Metal1", x + 3.0, YTL + 4.45, x + 3.66, YTL + 4.61)
        if key == "d":
            rect("Metal1", x + 1.6, YBL + 32.0, x + 3.66, YBL + 32.3)
        else:
            via(x + 3.53, ybm + 0.8, 1, 2)
x_loads = LX + 12 * PL + 4.4
for y in mid_track.values():
    wire("Metal2", LX + 0.8, y, x_loads - 4.4 + 0.8, y, 0.44)
for net, y in (("OUTN", pair["OUTN"]), ("OUTP", pair["OUTP"])):
    wire("Metal2", 1.0, y, PX - 1.5, y, 0.44)
    label(net, "Metal2", 1.2, y)
wire("Metal2", 0.8, ybm + 0.8, x_loads - 0.5, ybm + 0.8, 0.44)
label("VCMFB", "Metal2", 1.0, ybm + 0.8)

# Substrate ring
y_ring = YTL + 5.18
pcell("ptap1", LX - 2.0, YBL - 1.3, w=um(x_loads - LX + 3.2), l="1u")
pcell("ptap1", LX - 2.0, y_ring, w=um(x_loads - LX + 3.2), l="1u")
for x in (LX - 2.0, x_loads + 0.2):
    pcell("ptap1", x, YBL + 0.1, w="1u", l=um(y_ring - YBL - 0.5))
    wire("Metal1", x + 0.5, YBL - 0.8, x + 0.5, y_ring + 0.5, 0.5)
rect("ThickGateOx", LX - 2.6, YBL - 1.9, x_loads + 1.8, y_ring + 1.6)

# Band-limiting MIMs, OUTN in the left two columns and OUTP in the right two,
# three a side with the upper outer site of each side left empty. Top plates
# are joined across the gaps, and the bottom plates form one VSS sheet.
MX, MY = 2.5, 52.0
MIM_SIDE = 35.5
SITES = [(i, j) for i in range(4) for j in range(2) if (i % 2, j) != (1, 1)]
for i, j in SITES:
    x, y = MX + 40 * i, MY + 40 * j
    pcell("cmim", x, y, w=um(MIM_SIDE), l=um(MIM_SIDE))
    if i % 2 == 0 and (i + 1, j) in SITES:
        rect("TopMetal1", x + MIM_SIDE - 1.0, y + 17, x + 40.5, y + 21)
    if j == 0 and (i, j + 1) in SITES:
        rect("TopMetal1", x + 17, y + MIM_SIDE - 1.0, x + 21, y + 40.5)
# The sheet covers the used sites only, because Metal5 wider than 30 um
# away from a MIM needs slits (Slt.c.M5).
for i, j in SITES:
    rect("Metal5", MX + 40 * i - 1.0, MY + 40 * j - 1.0, MX + 40 * i + 39.0, MY + 40 * j + 39.0)
for i, net in ((0, "OUTN"), (2, "OUTP")):
    x = MX + 40 * i + 19
    rect("TopMetal1", x - 2, MY - 3.0, x + 2, MY + 1.0)
    pcell("via_stack", x, MY - 2.2, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)
    wire("Metal3", x, MY - 2.2, x, pair[net], 0.4)
    via(x, pair[net], 2, 3)
pcell("via_stack", 6.0, MY - 2.2, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
rect("Metal5", 5.4, MY - 2.6, 6.6, MY)
wire("Metal1", 6.0, MY - 2.2, 6.0, y_ring + 0.5, 0.6)
label("VSS", "Metal1", 6.0, MY - 3.0)
finish()

# ============================================================================
# trefa_cmfb
# ============================================================================
begin("trefa_cmfb")

# Sensing pairs: each 8 um device is two 4 um units, O (output-gated) and R
# (VCM-gated) in d ORRO d, one n-well per pair at its tail.
AX, AY, BY = 4.0, 15.0, 37.5
pa, a_end = pmos_rows(AX, AY, w=4, ng=1, lb=4, lt=2, pitch=5.3, units="dORROd",
                      nets={"O": ("OUTP", "pa_om", "VSS"), "R": ("VCM", "pa_rm", "VCMFB")},
                      mids=["pa_om", "pa_rm"], gates=["OUTP", "VCM"], outs=["VSS", "VCMFB"])
pb, _ = pmos_rows(AX, BY, w=4, ng=1, lb=4, lt=2, pitch=5.3, units="dORROd",
                  nets={"O": ("OUTN", "pb_om", "VSS"), "R": ("VCM", "pb_rm", "VCMFB")},
                  mids=["pb_om", "pb_rm"], gates=["OUTN", "VCM"], outs=["VSS", "VCMFB"])
for x, net in ((0.6, "VCM"), (1.6, "VSS")):
    wire("Metal3", x, pa[net] if net == "VCM" else 0.8, x, pb[net], 0.4)
    for t in (pa, pb):
        wire("Metal2", x, t[net], AX, t[net], 0.44)
        via(x, t[net], 2, 3)
    label(net, "Metal3", x, pb[net] - 1.0)

# Tails: lv PMOS self-cascodes in one n-well at VDD, a beside b; each top
# device sits over its bottom device's drain and feeds its pair's ntap.
TX, TY = 6.0, 5.0
pcell("ntap1", TX - 1.0, TY - 2.2, w=um(25.36), l="1u")
rect("NWell", TX - 2.0, TY - 2.7, TX + 25.36, TY + 7.0)
rect("pSD", TX - 0.2, TY - 0.35, TX + 23.56, TY + 6.75)
for dx in (0.0, 11.3):
    pcell("pmos", TX + dx, TY, w="2u", l="10u", ng="1")           # xta_b, xtb_b
    pcell("pmos", TX + dx + 10.38, TY + 4.4, w="2u", l="1u", ng="1")  # xta_t, xtb_t
    rect("GatPoly", TX + dx + 0.34, TY + 2.10, TX + dx + 10.34, TY + 2.56)
    rect("GatPoly", TX + dx + 10.72, TY + 3.84, TX + dx + 11.72, TY + 4.30)
    for x, y in ((TX + dx + 5.34, TY + 2.33), (TX + dx + 11.22, TY + 4.07)):
        polycon(x, y)
        wire("Metal1", x, y, x, TY + 3.2, 0.26)
        via(x, TY + 3.2, 1, 2)
    wire("Metal1", TX + dx + 0.15, TY + 0.2, TX + dx + 0.15, TY - 1.7, 0.28)   # VDD
    wire("Metal1", TX + dx + 10.53, TY + 1.8, TX + dx + 10.53, TY + 4.6, 0.28)  # ta_m, tb_m
wire("Metal2", TX, TY + 3.2, TX + 23.0, TY + 3.2, 0.44)
label("IBPC", "Metal2", TX + 22.5, TY + 3.2)
wire("Metal1", TX + 12.0, TY - 1.7, TX + 16.0, TY - 1.7, 0.5)
label("VDD", "Metal1", TX + 14.0, TY - 1.7)
wire("Metal1", TX + 11.91, TY + 6.2, TX + 11.91, AY + 0.5, 0.28)           # sa
wire("Metal1", TX + 23.21, TY + 6.2, TX + 23.21, AY - 2.0, 0.28)           # sb, across well a
via(TX + 23.21, AY - 2.0, 1, 3)
wire("Metal3", TX + 23.21, AY - 2.0, TX + 23.21, BY + 0.5, 0.4)
via(TX + 23.21, BY + 0.5, 1, 3)

# Substrate tie on VSS
pcell("ptap1", 0.9, 0.3, w=um(33.1), l="1u")
via(1.6, 0.8, 1, 3)

# Feedforward MIMs beside the pairs: top plates on OUTP and OUTN, bottom
# plates one VCMFB sheet.
MX, MY = 40.1, 3.3
for j, (t, net) in enumerate(((pa, "OUTP"), (pb, "OUTN"))):
    pcell("cmim", MX, MY + 27.4 * j, w="25.8u", l="25.8u")
    wire("Metal2", a_end, t[net], 38.5, t[net], 0.44)
    pcell("via_stack", 38.5, t[net], b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)
    rect("TopMetal1", 37.45, t[net] - 1.05, MX + 1.0, t[net] + 1.05)
    label(net, "Metal2", a_end + 0.5, t[net])
    wire("Metal2", a_end, t["VCMFB"], 38.5, t["VCMFB"], 0.44)
    pcell("via_stack", 38.5, t["VCMFB"], b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    rect("Metal5", 38.15, t["VCMFB"] - 0.31, MX, t["VCMFB"] + 0.31)
rect("Metal5", MX - 0.6, MY - 0.6, MX + 26.4, MY + 53.8)
label("VCMFB", "Metal2", a_end + 0.5, pa["VCMFB"])
finish()
