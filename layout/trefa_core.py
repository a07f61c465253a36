# ----------------------------------------------------------------------------
# trefa_core.py   Drawn OTA and CMFB core
# ----------------------------------------------------------------------------
# Units are um. A MOS PCell's origin is the lower left corner of its Activ,
# and its contact columns lie 0.15 + k (l + 0.38) from there.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import label, new_layout, pcell, polycon, rect, um, via, wire  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
ly = top = None


def begin(name):
    global ly, top
    ly, top = new_layout(name)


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
        pcell(top, "ntap1", x0 - 1.0, y, w=um(x_end - x0 + 2.0), l="1u")
    for x in (x0 - 0.55, x_end + 0.55):
        wire(top, "Metal1", x, y0 + 0.5, x, ytn + 0.5, 0.4)
    rect(top, "NWell", x0 - 2.0, y0 - 1.0, x_end + 2.0, ytn + 2.0)
    rect(top, "ThickGateOx", x0 - 2.0, y0 - 1.0, x_end + 2.0, ytn + 2.0)
    rect(top, "pSD", x0 - 0.2, yb - 0.45, x_end + 0.2, yt + wf + 0.45)
    for k, key in enumerate(units):
        xb = x0 + k * pitch
        xt = xb + dx
        pcell(top, "pmosHV", xb, yb, w=um(w), l=um(lb), ng=str(ng))
        pcell(top, "pmosHV", xt, yt, w=um(w), l=um(lt), ng=str(ng))
        cb = [xb + 0.15 + i * (lb + 0.38) for i in range(ng + 1)]
        ct = [xt + 0.15 + i * (lt + 0.38) for i in range(ng + 1)]
        bar_b = (xb + 0.34, xb + 0.34 + (ng - 1) * (lb + 0.38) + lb)
        bar_t = (xt + 0.34, xt + 0.34 + (ng - 1) * (lt + 0.38) + lt)
        if key == "d":                               # every terminal on the well
            rect(top, "GatPoly", bar_b[0], yb - 0.56, bar_b[1], yb - 0.10)
            rect(top, "GatPoly", bar_t[0], yt + wf + 0.10, bar_t[1], yt + wf + 0.56)
            polycon(top, xb + xg, yb - 0.33)
            polycon(top, xb + xg, yt + wf + 0.33)
            wire(top, "Metal1", xb + xg, yb - 0.33, xb + xg, y0 + 0.5, 0.26)
            wire(top, "Metal1", xb + xg, yt + wf + 0.33, xb + xg, ytn + 0.5, 0.26)
            for c in cb:
                wire(top, "Metal1", c, yb + 0.2, c, y0 + 0.5, 0.28)
            for c in ct:
                wire(top, "Metal1", c, yt + wf - 0.2, c, ytn + 0.5, 0.28)
            continue
        gate, mid, out = nets[key]                   # one gate line for both devices
        rect(top, "GatPoly", bar_b[0], yb + wf + 0.10, bar_b[1], yb + wf + 0.56)
        rect(top, "GatPoly", bar_t[0], yt - 0.56, bar_t[1], yt - 0.10)
        polycon(top, xb + xg, yb + wf + 0.33)
        polycon(top, xb + xg, yt - 0.33)
        wire(top, "Metal1", xb + xg, yb + wf + 0.33, xb + xg, yt - 0.33, 0.26)
        via(top, xb + xg, track[gate], 1, 2)
        for i, c in enumerate(cb):
            if i % 2:
                wire(top, "Metal1", c, yb + wf - 0.2, c, track[mid], 0.28)
                via(top, c, track[mid], 1, 2)
            else:
                wire(top, "Metal1", c, yb + 0.2, c, y0 + 0.5, 0.28)
        for i, c in enumerate(ct):
            y = track[out] if i % 2 else track[mid]
            wire(top, "Metal1", c, yt + (wf - 0.2 if i % 2 else 0.2), c, y, 0.28)
            via(top, c, y, 1, 2)
    for y in track.values():
        wire(top, "Metal2", x0 - 1.5, y, x_end + 1.5, y, 0.44)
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
    label(top, net, "Metal2", pair_end + 1.2, pair[net])
label(top, "tail", "Metal1", PX - 0.55, PY + 6.0)

# Tail: self-cascode lv PMOS in its own n-well at VDD, under the pair's left
# end. The top device's drain rises straight onto the pair's lower ntap.
TX, TY = PX + 0.47, PY - 13.5
pcell(top, "ntap1", TX - 1.0, TY - 2.2, w=um(27.12), l="1u")
rect(top, "NWell", TX - 2.0, TY - 2.7, TX + 27.12, TY + 10.62)
rect(top, "pSD", TX - 0.2, TY - 0.35, TX + 25.32, TY + 10.35)
pcell(top, "pmos", TX, TY, w="20u", l="1u", ng="2")            # xtail_t
pcell(top, "pmos", TX + 4.06, TY, w="20u", l="10u", ng="2")    # xtail_b
rect(top, "GatPoly", TX + 0.34, TY + 10.10, TX + 2.72, TY + 10.56)
rect(top, "GatPoly", TX + 4.40, TY + 10.10, TX + 24.78, TY + 10.56)
for x in (TX + 0.84, TX + 9.40):
    polycon(top, x, TY + 10.33)
    wire(top, "Metal1", x, TY + 10.33, x, TY + 11.2, 0.26)
    via(top, x, TY + 11.2, 1, 2)
for x in (TX + 0.15, TX + 2.91, TX + 14.59):                    # tail_m
    wire(top, "Metal1", x, TY + 9.8, x, TY + 12.0, 0.28)
    via(top, x, TY + 12.0, 1, 2)
for x in (TX + 4.21, TX + 24.97):                               # VDD
    wire(top, "Metal1", x, TY + 0.2, x, TY - 1.7, 0.28)
wire(top, "Metal1", TX + 1.53, TY + 9.8, TX + 1.53, PY + 0.5, 0.28)  # tail
wire(top, "Metal2", TX - 0.5, TY + 11.2, TX + 27.0, TY + 11.2, 0.44)
wire(top, "Metal2", TX, TY + 12.0, TX + 14.59, TY + 12.0, 0.44)
wire(top, "Metal1", TX + 20.0, TY - 1.7, TX + 24.0, TY - 1.7, 0.5)
label(top, "IBP", "Metal2", TX + 26.7, TY + 11.2)
label(top, "VDD", "Metal1", TX + 22.0, TY - 1.7)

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
    pcell(top, "nmosHV", x + 1.6, YBL, 90, w="1.6u", l="32u", ng="1")
    pcell(top, "nmosHV", x + 3.2, YTL, 90, w="3.2u", l="4u", ng="1")
    rect(top, "GatPoly", x + 1.70, ybm - 0.2, x + 3.78, ybm + 0.2)
    rect(top, "GatPoly", x + 3.30, ytm - 0.2, x + 3.78, ytm + 0.2)
    polycon(top, x + 3.53, ybm)
    polycon(top, x + 3.53, ytm)
    rect(top, "Metal1", x, YBL - 0.8, x + 1.6, YBL + 0.23)                  # VSS
    rect(top, "Metal1", x, YBL + 30.2, x + 1.6, YTL + 0.23)                 # bottom drain to top source
    if key in "pn":
        wire(top, "Metal1", x + 3.53, ybm, x + 3.53, ytm, 0.26)
        via(top, x + 3.53, ybm + 0.8, 1, 2)
        via(top, x + 0.8, mid_track[key], 1, 2)
        wire(top, "Metal1", x + 1.6, YTL + 4.5, x + 1.6, out_track[key], 0.28)
        via(top, x + 1.6, out_track[key], 1, 2)
    else:                                                                   # drain on the gate line
        wire(top, "Metal1", x + 3.53, YBL - 0.8 if key == "d" else ybm, x + 3.53, YTL + 4.53, 0.26)
        rect(top, "Metal1", x + 3.0, YTL + 4.45, x + 3.66, YTL + 4.61)
        if key == "d":
            rect(top, "Metal1", x + 1.6, YBL + 32.0, x + 3.66, YBL + 32.3)
        else:
            via(top, x + 3.53, ybm + 0.8, 1, 2)
x_loads = LX + 12 * PL + 4.4
for y in mid_track.values():
    wire(top, "Metal2", LX + 0.8, y, x_loads - 4.4 + 0.8, y, 0.44)
for net, y in (("OUTN", pair["OUTN"]), ("OUTP", pair["OUTP"])):
    wire(top, "Metal2", 1.0, y, PX - 1.5, y, 0.44)
    label(top, net, "Metal2", 1.2, y)
wire(top, "Metal2", 0.8, ybm + 0.8, x_loads - 0.5, ybm + 0.8, 0.44)
label(top, "VCMFB", "Metal2", 1.0, ybm + 0.8)

# Substrate ring
y_ring = YTL + 5.18
pcell(top, "ptap1", LX - 2.0, YBL - 1.3, w=um(x_loads - LX + 3.2), l="1u")
pcell(top, "ptap1", LX - 2.0, y_ring, w=um(x_loads - LX + 3.2), l="1u")
for x in (LX - 2.0, x_loads + 0.2):
    pcell(top, "ptap1", x, YBL + 0.1, w="1u", l=um(y_ring - YBL - 0.5))
    wire(top, "Metal1", x + 0.5, YBL - 0.8, x + 0.5, y_ring + 0.5, 0.5)
rect(top, "ThickGateOx", LX - 2.6, YBL - 1.9, x_loads + 1.8, y_ring + 1.6)

# Band-limiting MIMs, OUTN in the left two columns and OUTP in the right two,
# three a side with the upper outer site of each side left empty. Top plates
# are joined across the gaps, and the bottom plates form one VSS sheet.
MX, MY = 2.5, 52.0
MIM_SIDE = 35.5
SITES = [(i, j) for i in range(4) for j in range(2) if (i % 2, j) != (1, 1)]
for i, j in SITES:
    x, y = MX + 40 * i, MY + 40 * j
    pcell(top, "cmim", x, y, w=um(MIM_SIDE), l=um(MIM_SIDE))
    if i % 2 == 0 and (i + 1, j) in SITES:
        rect(top, "TopMetal1", x + MIM_SIDE - 1.0, y + 17, x + 40.5, y + 21)
    if j == 0 and (i, j + 1) in SITES:
        rect(top, "TopMetal1", x + 17, y + MIM_SIDE - 1.0, x + 21, y + 40.5)
# The sheet covers the used sites only, because Metal5 wider than 30 um
# away from a MIM needs slits (Slt.c.M5).
for i, j in SITES:
    rect(top, "Metal5", MX + 40 * i - 1.0, MY + 40 * j - 1.0, MX + 40 * i + 39.0, MY + 40 * j + 39.0)
for i, net in ((0, "OUTN"), (2, "OUTP")):
    x = MX + 40 * i + 19
    rect(top, "TopMetal1", x - 2, MY - 3.0, x + 2, MY + 1.0)
    pcell(top, "via_stack", x, MY - 2.2, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)
    wire(top, "Metal3", x, MY - 2.2, x, pair[net], 0.4)
    via(top, x, pair[net], 2, 3)
pcell(top, "via_stack", 6.0, MY - 2.2, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
rect(top, "Metal5", 5.4, MY - 2.6, 6.6, MY)
wire(top, "Metal1", 6.0, MY - 2.2, 6.0, y_ring + 0.5, 0.6)
label(top, "VSS", "Metal1", 6.0, MY - 3.0)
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
    wire(top, "Metal3", x, pa[net] if net == "VCM" else 0.8, x, pb[net], 0.4)
    for t in (pa, pb):
        wire(top, "Metal2", x, t[net], AX, t[net], 0.44)
        via(top, x, t[net], 2, 3)
    label(top, net, "Metal3", x, pb[net] - 1.0)

# Tails: lv PMOS self-cascodes in one n-well at VDD, a beside b; each top
# device sits over its bottom device's drain and feeds its pair's ntap.
TX, TY = 6.0, 5.0
pcell(top, "ntap1", TX - 1.0, TY - 2.2, w=um(25.36), l="1u")
rect(top, "NWell", TX - 2.0, TY - 2.7, TX + 25.36, TY + 7.0)
rect(top, "pSD", TX - 0.2, TY - 0.35, TX + 23.56, TY + 6.75)
for dx in (0.0, 11.3):
    pcell(top, "pmos", TX + dx, TY, w="2u", l="10u", ng="1")      # xta_b, xtb_b
    pcell(top, "pmos", TX + dx + 10.38, TY + 4.4, w="2u", l="1u", ng="1")  # xta_t, xtb_t
    rect(top, "GatPoly", TX + dx + 0.34, TY + 2.10, TX + dx + 10.34, TY + 2.56)
    rect(top, "GatPoly", TX + dx + 10.72, TY + 3.84, TX + dx + 11.72, TY + 4.30)
    for x, y in ((TX + dx + 5.34, TY + 2.33), (TX + dx + 11.22, TY + 4.07)):
        polycon(top, x, y)
        wire(top, "Metal1", x, y, x, TY + 3.2, 0.26)
        via(top, x, TY + 3.2, 1, 2)
    wire(top, "Metal1", TX + dx + 0.15, TY + 0.2, TX + dx + 0.15, TY - 1.7, 0.28)  # VDD
    wire(top, "Metal1", TX + dx + 10.53, TY + 1.8, TX + dx + 10.53, TY + 4.6, 0.28)  # ta_m, tb_m
wire(top, "Metal2", TX, TY + 3.2, TX + 23.0, TY + 3.2, 0.44)
label(top, "IBPC", "Metal2", TX + 22.5, TY + 3.2)
wire(top, "Metal1", TX + 12.0, TY - 1.7, TX + 16.0, TY - 1.7, 0.5)
label(top, "VDD", "Metal1", TX + 14.0, TY - 1.7)
wire(top, "Metal1", TX + 11.91, TY + 6.2, TX + 11.91, AY + 0.5, 0.28)      # sa
wire(top, "Metal1", TX + 23.21, TY + 6.2, TX + 23.21, AY - 2.0, 0.28)      # sb, across well a
via(top, TX + 23.21, AY - 2.0, 1, 3)
wire(top, "Metal3", TX + 23.21, AY - 2.0, TX + 23.21, BY + 0.5, 0.4)
via(top, TX + 23.21, BY + 0.5, 1, 3)

# Substrate tie on VSS
pcell(top, "ptap1", 0.9, 0.3, w=um(33.1), l="1u")
via(top, 1.6, 0.8, 1, 3)

# Feedforward MIMs beside the pairs: top plates on OUTP and OUTN, bottom
# plates one VCMFB sheet.
MX, MY = 40.1, 3.3
for j, (t, net) in enumerate(((pa, "OUTP"), (pb, "OUTN"))):
    pcell(top, "cmim", MX, MY + 27.4 * j, w="25.8u", l="25.8u")
    wire(top, "Metal2", a_end, t[net], 38.5, t[net], 0.44)
    pcell(top, "via_stack", 38.5, t[net], b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)
    rect(top, "TopMetal1", 37.45, t[net] - 1.05, MX + 1.0, t[net] + 1.05)
    label(top, net, "Metal2", a_end + 0.5, t[net])
    wire(top, "Metal2", a_end, t["VCMFB"], 38.5, t["VCMFB"], 0.44)
    pcell(top, "via_stack", 38.5, t["VCMFB"], b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    rect(top, "Metal5", 38.15, t["VCMFB"] - 0.31, MX, t["VCMFB"] + 0.31)
rect(top, "Metal5", MX - 0.6, MY - 0.6, MX + 26.4, MY + 53.8)
label(top, "VCMFB", "Metal2", a_end + 0.5, pa["VCMFB"])
finish()
