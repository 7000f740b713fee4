# Draws the bias block (mirrors, beta helper, reference units, VB filter, VBN) on the kit's PCells.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import RSH, Drawing, chain, inverter, l_self, ly, m_par, mos, pcell, tap, write  # noqa: E402

# ---- DEVICE SIZES (cells/bias.spice)
# mirror unit pairs, (w, l, ng) of each PCell: two 12.5 uA units a pair
PMIR = dict(b=(20.0, 2.0, 2), t=(40.0, 1.0, 4))
NMIR = dict(b=(10.0, 4.0, 1), t=(20.0, 2.0, 2))
# PMOS row: P = XMP1/XMP1C (diode), X = XMPX/XMPXC, V = XMPV/XMPVC, Y = XMPY (no top); D dummy
PSEQ = ["D"] + ["X"] * 6 + ["P"] + ["X"] * 6 + ["V", "Y", "V"] + ["X"] * 6 + ["P"] + ["X"] * 6 + ["D"]
# NMOS row: A = XMN1/XMN1C (diode), B = XMN2/XMN2C
NSEQ = ["D", "A", "B", "A", "D"]
RF = dict(w=1.0, l=38.7, b=0)          # R_f unit: XRF and every unit's ten
RX = dict(w=2.0, l=2.3, b=0)
RE = dict(w=10.0, l=5.45, b=0)
# R_f array, left to right: each unit's ten interleaved, XRF (F) in the middle
RF_HALF = [1, 2, 3, 4, 4, 3, 2, 1, 1, 2, 3, 4, 4, 3, 2, 1, 1, 2, 3, 4]
RF_SEQ = RF_HALF + ["F"] + RF_HALF[::-1]
C_F, C_B, C_XP = 75.0, 75.0, 60.0       # cap_cmim sides: C_f, the units' bypass, XCX
CFM = dict(w=280.0, l=10.0, ng=14)      # XCFM, thick oxide, nine of these
INV = ((0.5, 1), (1.0, 1))             # restore inverters: nmos (w, ng), pmos (w, ng)
XPS = (10.0, 0.13, 2)
SW = (1.0, 0.13, 1)                    # XMB2/4, power-down switches, XMPU
XMNS = (10.0, 0.13, 2)
XMPF = (20.0, 0.5, 2)
XMCX = (500.0, 5.0, 50)                # X's PMOS capacitor, n-well on VSS
XMVBN = (2.0, 1.0, 1)

# ---- FLOOR PLAN (um, the cell's lower left at 0, 0; the tail lies beyond the left edge)
P = 77.0                               # MIM slot pitch
CH = 8.0                               # channels beside the units' caps
XQ = [12.0 + 12.0 * k for k in range(4)]   # reference units' npn13G2, left to right
YQ = 70.5
RF_X0, RF_PITCH, RF_Y0 = 14.0, 2.2, 4.6
Y_CH = 47.0                            # units' channel, Metal3: Y1 B1 Y2 B2 ... upward
CH_NETS = ["Y1", "B1", "Y2", "B2", "Y3", "B3", "Y4", "B4"]
X_RISE = 105.0                         # the channel's risers to the units' caps, Metal4
Y_UNDER = 82.0                         # their Metal3 lines under the C_f plates
Y_XLINE = 88.0                         # X under the C_f plates, Metal3 west, Metal4 east
Y_VBN = 95.0                           # VBN to the left edge, Metal3
VB_EXIT = (68.0, 72.0)                 # VB on TopMetal1 at the left edge, the tail's VB port
VSSR_BUS = (46.85, 56.75)              # the units' return on Metal2, under 10 um (M2.f)
XP0, YP0 = 150.0, 30.0                 # PMOS mirror row
XN0, YN0 = 150.0, 8.0                  # NMOS mirror row
# Metal2 lines between the rows, and the rails
Y_ENR, Y_ENB, Y_VDD, Y_LNR = 20.6, 21.4, 22.2, 23.0
GEO = {}


def slot(r, c):
    """Lower left of MIM slot (row, column): row 0 beside the band of devices."""
    return 2.0 + P * c + (CH if c >= 6 else 0.0), 3.0 if r == 0 else 80.0 + P * (r - 1)


CF_SLOTS = [(r, c) for r in (1, 2, 3) for c in range(6)]
UNIT_SLOTS = {1: [(1, 6), (2, 6)], 2: [(1, 7), (1, 8)], 3: [(2, 7), (2, 8)], 4: [(3, 7), (3, 8)]}
CX_SLOTS = [(0, 7), (0, 8)]
X_RIGHT = slot(0, 8)[0] + C_F + 0.6    # the right channel's left edge (col 8's Metal5)
W_CELL = X_RIGHT + CH


# =====================================================================
# MIRRORS
# =====================================================================
def mirror_row(d, kind, x, y, seq, groups, rail, mid, out):
    """Self-cascode mirror as one row of unit pairs (bottom, top) with end dummies.

    Bottom sources on the rail (tap row below), bottom drains and top sources on their
    device's mid track (Metal2, below the row), top drains (or a lone bottom's drain) on the
    device's out track (Metal4, above the row), every gate on one Metal1 line. Returns the
    tracks {net: y}, the gate line, the row's extents and the rail's y.
    """
    G = 1.0
    ymid = {n: y - 1.9 - 0.6 * i for i, n in enumerate(mid)}
    yrail = y - 1.9 - 0.6 * len(mid) - 1.0
    wf = None
    yout = {}
    xs = x
    gates = []
    x_first = None
    for key in seq:
        g = groups[key]
        if key == "D":
            m = mos(d, kind, *g["b"], xs, y, drn="bar")
            d.box("M1", m["xs"][0] - 0.08, m["s"][1], m["xs"][0] + 0.08, m["g"][3])
            d.box("M1", m["xs"][0] - 0.08, m["g"][1], m["g"][2], m["g"][3])
            d.box("M1", m["s"][0], yrail, m["s"][0] + 0.6, m["s"][3])
            xs = m["x1"] + G
            if x_first is None:
                x_first = m["x0"]
            continue
        b = mos(d, kind, *g["b"], xs, y)
        wf = b["wf"]
        if not yout:
            yout = {n: y + wf + 1.3 + 0.6 * i for i, n in enumerate(out)}
        gates.append(b["g"])
        for s in b["xs"][0::2]:
            d.box("M1", s - 0.15, yrail, s + 0.15, b["s"][1])
        yd = (b["d"][1] + b["d"][3]) / 2
        xd = (b["d"][0] + b["d"][2]) / 2
        if g["t"] is None:
            d.via(xd, yd, "M2", "M3", 0.3, 1.0)
            d.vline("M3", xd, yd, yout[g["out"]])
            d.join(xd, yout[g["out"]], "M3", "M4")
            xs = b["x1"] + G
            continue
        d.via(xd, yd, "M2", "M3", 0.3, 1.0)
        d.vline("M3", xd, ymid[g["mid"]], yd)
        d.join(xd, ymid[g["mid"]], "M2", "M3")
        xs = b["x1"] + G
        t = mos(d, kind, *g["t"], xs, y)
        gates.append(t["g"])
        xt = (t["s"][0] + t["s"][2]) / 2
        d.via(xt, (t["s"][1] + t["s"][3]) / 2, "M1", "M3", 0.3, 0.29)
        d.vline("M3", xt, ymid[g["mid"]], t["s"][3])
        d.join(xt, ymid[g["mid"]], "M2", "M3")
        yd = (t["d"][1] + t["d"][3]) / 2
        xds = [t["d"][0] + 0.3, t["d"][2] - 0.3]
        if xds[1] - xds[0] < 1.0:
            xds = [(t["d"][0] + t["d"][2]) / 2]
        for xd in xds:
            d.via(xd, yd, "M2", "M3", 0.3, 1.0)
            d.vline("M3", xd, yd, yout[g["out"]])
            d.join(xd, yout[g["out"]], "M3", "M4")
        xs = t["x1"] + G
    x_last = xs - G
    # gate line, tracks, rail
    gy0, gy1 = gates[0][1], gates[0][3]
    d.box("M1", gates[0][0], gy0, gates[-1][2], gy1)
    for n, yy in ymid.items():
        d.hline("M2", x_first, x_last, yy)
    for n, yy in yout.items():
        d.hline("M4", x_first, x_last, yy)
    tap(d, "ptap1" if kind == "nmos" else "ntap1", x_first, yrail - 0.5, x_last - x_first, 1.0)
    if kind == "pmos":
        d.box("NWell", x_first - 1.0, yrail - 1.3, x_last + 1.0, y + wf + 0.31)
    return dict(mid=ymid, out=yout, gate=(gates[0][0], gy0, gates[-1][2], gy1), x0=x_first,
                x1=x_last, rail=yrail, top=max(yout.values()) + 0.3)


def mirrors(d):
    """Both mirror rows; each diode's out track joins its gate line at the row's west end."""
    pg = {"D": dict(b=PMIR["b"])}
    for key, mid, out in (("P", "P1", "GP"), ("X", "PX", "X"), ("V", "PV", "VBN")):
        pg[key] = dict(b=PMIR["b"], t=PMIR["t"], mid=mid, out=out)
    pg["Y"] = dict(b=PMIR["b"], t=None, out="Y")
    pr = mirror_row(d, "pmos", XP0, YP0, PSEQ, pg, "VDD", ["P1", "PX", "PV"], ["GP", "X", "VBN", "Y"])
    ng = {"D": dict(b=NMIR["b"])}
    for key, mid, out in (("A", "N1", "IREF"), ("B", "N2", "DN")):
        ng[key] = dict(b=NMIR["b"], t=NMIR["t"], mid=mid, out=out)
    nr = mirror_row(d, "nmos", XN0, YN0, NSEQ, ng, "VSS", ["N1", "N2"], ["IREF", "DN"])
    for r, net in ((pr, "GP"), (nr, "IREF")):
        xg = r["gate"][0] + 0.6
        yg = (r["gate"][1] + r["gate"][3]) / 2
        d.join(xg, yg, "M1", "M4")
        d.vline("M4", xg, yg, r["out"][net])
    GEO["prow"], GEO["nrow"] = pr, nr
    return pr, nr


# =====================================================================
# C_F, THE UNITS' BYPASS CAPS AND XCX
# =====================================================================
def plates(d, slots, w):
    """cap_cmim w x w in each slot, neighbours joined on both plates."""
    for r, c in slots:
        d.place(pcell("cmim", w="%gu" % w, l="%gu" % w), *slot(r, c))
    s = set(slots)
    for r, c in slots:
        x, y = slot(r, c)
        if (r, c + 1) in s:
            x1 = slot(r, c + 1)[0]
            d.box("TM1", x + w - 2.0, y + 10.0, x1 + 2.0, y + w - 10.0)
            d.box("M5", x + w, y + 5.0, x1, y + w - 5.0)
        if (r + 1, c) in s:
            y1 = slot(r + 1, c)[1]
            d.box("TM1", x + 10.0, y + w - 2.0, x + w - 10.0, y1 + 2.0)
            d.box("M5", x + 5.0, y + w, x + w - 5.0, y1)


def caps(d):
    plates(d, CF_SLOTS, C_F)
    for k, sl in UNIT_SLOTS.items():
        plates(d, sl, C_B)
    plates(d, CX_SLOTS, C_XP)
    # C_f's bottom plates (VSS) down to the units' tie row, under the upper VSS line
    x0, y0 = slot(1, 0)
    d.box("M5", x0 - 0.6, 74.0, 55.0, y0)
    for x in (10.0, 22.0, 34.0, 46.0):
        d.via(x, 75.3, "M1", "TM1", 2.0, 0.6)
    # XCX's bottom plates (VSS) down to the tie row along the bottom edge
    for r, c in CX_SLOTS:
        x, y = slot(r, c)
        d.box("M5", x + 2.0, 0.2, x + 12.0, y)
        d.via(x + 7.0, 0.7, "M1", "M5", 8.0, 0.6)
    moscap(d)


def moscap(d):
    """XCFM: nine thick-oxide PCells under the C_f plates, gates on VB, the rest on VSS."""
    rows, cols = [165.0, 205.0, 245.0], [12.0, 164.0, 316.0]
    gl = []
    for y in rows:
        ms = [mos(d, "nmosHV", CFM["w"], CFM["l"], CFM["ng"], x, y, drn="bar") for x in cols]
        x0, x1 = ms[0]["x0"], ms[-1]["x1"]
        d.box("M1", ms[0]["g"][0], ms[0]["g"][1], ms[-1]["g"][2], ms[0]["g"][3])
        d.box("TGO", x0 - 0.6, y - 0.6, x1 + 0.6, y + ms[0]["wf"] + 0.9)
        for yt in (y - 2.6, y + ms[0]["wf"] + 1.6):
            tap(d, "ptap1", x0, yt, x1 - x0, 1.0)
            for x in (x0 + 30.0, x0 + 110.0, x0 + 190.0, x0 + 270.0, x0 + 350.0, x0 + 430.0):
                d.via(x, yt + 0.5, "M1", "M5", 2.0, 0.6)
        for m in ms:
            for xs in m["xs"][0::4]:
                d.box("M1", xs - 0.15, y - 2.0, xs + 0.15, m["s"][1])
        gl.append((ms[0]["g"][1] + ms[0]["g"][3]) / 2)
    GEO["cfm_gates"] = gl


def xcap(d):
    """XMCX under the C_f plates: gate on X (Metal2 down to X's Metal3 line), the rest on VSS
    (Metal2 up to XCFM's lower tie row)."""
    y = 140.0
    m = mos(d, "pmos", *XMCX, 90.0, y, drn="bar")
    tap(d, "ntap1", m["x0"], y - 3.2, m["x1"] - m["x0"], 1.0)
    d.box("M1", m["x0"], y - 2.4, m["x0"] + 0.6, m["s"][3])
    d.box("NWell", m["x0"] - 1.2, y - 4.0, m["x1"] + 1.2, y + m["wf"] + 1.0)
    ys = (m["s"][1] + m["s"][3]) / 2
    yt = 165.0 - 2.6 + 0.5
    for x in (110.0, 225.0, 340.0):
        d.via(x, ys, "M1", "M2", 0.3, 0.29)
        d.vline("M2", x, ys, yt)
        d.via(x, yt, "M1", "M2", 0.3, 0.29)
    yg = (m["g"][1] + m["g"][3]) / 2
    for x in (175.0, 305.0):
        d.via(x, yg, "M1", "M2", 0.3, 0.29)
        d.vline("M2", x, Y_XLINE, yg)
        d.join(x, Y_XLINE, "M2", "M3")


# =====================================================================
# REFERENCE UNITS
# =====================================================================
def pads(d, m):
    """Gate and drain pads of a one-finger device grown to the least areas (M1.d, M2.d)."""
    xg = (m["g"][0] + m["g"][2]) / 2
    d.box("M1", xg - 0.2, m["g"][1], xg + 0.2, m["g"][3])
    xd, yd = (m["d"][0] + m["d"][2]) / 2, (m["d"][1] + m["d"][3]) / 2
    d.box("M2", xd - 0.3, yd - 0.145, xd + 0.3, yd + 0.145)


def rppd_at(d, r, x, y):
    """rppd upright at (x, y); returns the centres of its bottom and top pads."""
    d.place(pcell("rppd", w="%gu" % r["w"], l="%gu" % r["l"], b=r["b"]), x, y)
    return (x + r["w"] / 2, y - 0.28), (x + r["w"] / 2, y + r["l"] + 0.28)


def units(d):
    """npn13G2, R_x and R_E of the four units in one row, their select switches beside."""
    q = pcell("npn13G2", Nx=1)
    ych = {n: Y_CH + 0.55 * i for i, n in enumerate(CH_NETS)}
    GEO["ych"] = ych
    for k, xq in enumerate(XQ, start=1):
        d.place(q, xq, YQ)
        # C: Metal1 widened up, to the X bar on Metal3
        d.box("M1", xq - 0.925, YQ + 1.01, xq + 0.925, YQ + 2.15)
        d.via(xq, YQ + 1.7, "M1", "M3", 1.2, 0.8)
        # B: Metal4 down to its channel line
        d.via(xq - 0.5, YQ - 1.14, "M1", "M4", 0.2, 0.2)
        d.vline("M4", xq - 0.5, ych["B%d" % k], YQ - 1.14)
        d.join(xq - 0.5, ych["B%d" % k], "M3", "M4")
        # E: Metal4 down to R_x's upper pad
        d.via(xq + 0.35, YQ, "M2", "M4", 0.5, 0.6)
        bx, tx = rppd_at(d, RX, xq - RX["w"] / 2, 61.0)
        d.vline("M4", xq + 0.35, tx[1], YQ)
        d.via(xq + 0.35, tx[1], "M1", "M4", 0.3, 0.29)
        # R_x to R_E (E_kR), Metal1
        be, te = rppd_at(d, RE, xq - RE["w"] / 2, 52.0)
        d.box("M1", xq - 0.9, te[1] - 0.15, xq + 0.9, bx[1] + 0.15)
        # R_E to VSSR
        d.via(xq, be[1], "M1", "M2", RE["w"] - 1.0, 0.3)
    d.box("M3", XQ[0] - 4.0, YQ + 1.0, XQ[-1] + 4.0, YQ + 3.4)
    d.box("M2", 0.0, VSSR_BUS[0], XQ[-1] + 5.0, VSSR_BUS[1])
    d.label("M2", "VSSR", 0.5, sum(VSSR_BUS) / 2)
    # substrate ties over the row, on the VSS line along the top of the band
    tap(d, "ptap1", XQ[0] - 4.0, 74.8, XQ[-1] - XQ[0] + 8.0, 1.0)
    d.box("M2", XQ[0] - 4.0, 76.7, 140.0, 77.3)
    for x in (XQ[0] + 4.0, XQ[-1] - 8.0):
        d.via(x, 75.3, "M1", "M2", 0.6, 0.3)
        d.box("M2", x - 0.3, 75.1, x + 0.3, 77.3)
    # select switches XPS1-4 (drain Y_k, source Y, gate VSS or LNR) in one VDD n-well
    ys = 60.0
    sw = []
    for k in range(4):
        m = mos(d, "pmos", *XPS, 114.0 + 5.0 * k, ys)
        sw.append(m)
        xd = (m["d"][0] + m["d"][2]) / 2
        d.via(xd, (m["d"][1] + m["d"][3]) / 2, "M2", "M4", 0.2, 1.0)
        d.vline("M4", xd, ych["Y%d" % (k + 1)], (m["d"][1] + m["d"][3]) / 2)
        d.join(xd, ych["Y%d" % (k + 1)], "M3", "M4")
        GEO.setdefault("x_ps", []).append(xd)
        xg = (m["g"][0] + m["g"][2]) / 2
        yg = (m["g"][1] + m["g"][3]) / 2
        if k % 2 == 0:          # XPS1, XPS3: always on
            d.via(xg, yg, "M1", "M3", 0.2, 0.29)
            d.vline("M3", xg, yg, 77.0)
            d.join(xg, 77.0, "M2", "M3")
        else:
            d.via(xg, yg, "M1", "M2", 0.2, 0.29)
            d.vline("M2", xg, yg, 67.0)
    d.box("M1", 110.8, sw[0]["s"][1], sw[-1]["s"][2], sw[0]["s"][3])
    GEO["y_ps_s"] = (sw[0]["s"][1] + sw[0]["s"][3]) / 2
    tap(d, "ntap1", 114.0, ys - 3.6, 18.0, 1.0)
    d.box("NWell", 112.2, ys - 4.4, 133.8, ys + 5.9)
    GEO["ps_tap"] = (131.0, ys - 3.1)
    # LNR along the switches' gates
    d.hline("M2", sw[1]["g"][0], 142.0, 67.0, 0.4)
    # XMB2, XMB4: B2, B4 to VSS in LN
    for k, x in ((2, 135.5), (4, 139.0)):
        m = mos(d, "nmos", *SW, x, 62.0)
        pads(d, m)
        xd = (m["d"][0] + m["d"][2]) / 2
        yd = (m["d"][1] + m["d"][3]) / 2
        d.via(xd, yd, "M2", "M4", 0.2, 0.29)
        d.vline("M4", xd, ych["B%d" % k], yd)
        d.join(xd, ych["B%d" % k], "M3", "M4")
        GEO.setdefault("x_mb", []).append(xd)
        xg = (m["g"][0] + m["g"][2]) / 2
        yg = (m["g"][1] + m["g"][3]) / 2
        d.via(xg, yg, "M1", "M2", 0.2, 0.29)
        d.vline("M2", xg, 67.0, yg)
        xs = m["xs"][0]
        d.via(xs, (m["s"][1] + m["s"][3]) / 2, "M1", "M3", 0.2, 0.29)
        d.vline("M3", xs, (m["s"][1] + m["s"][3]) / 2, 77.0)
        d.join(xs, 77.0, "M2", "M3")
    tap(d, "ptap1", 133.5, 73.5, 6.0, 1.0)
    d.via(136.5, 74.0, "M1", "M2", 1.0, 0.3)
    d.vline("M2", 136.5, 74.0, 77.3, 0.6)
    return ych


def rf_array(d, ych):
    """The 41 R_f units side by side: each unit's ten in series, ends at the top."""
    bars = {}
    for i, u in enumerate(RF_SEQ):
        x = RF_X0 + RF_PITCH * i
        bars.setdefault(u, []).append(rppd_at(d, RF, x, RF_Y0))
    ytop = {k: 44.3 + 0.6 * (k - 1) for k in range(1, 5)}
    ybot = {k: 3.6 - 0.6 * (k - 1) for k in range(1, 5)}
    for k in range(1, 5):
        b = bars[k]
        # links: 0-1 bottom, 1-2 top, ..., 8-9 bottom; Y_k at bar 0's top, B_k at bar 9's top
        for i in range(9):
            end = 0 if i % 2 == 0 else 1
            yt = ybot[k] if end == 0 else ytop[k]
            for j in (i, i + 1):
                px, py = b[j][end]
                d.via(px, py, "M1", "M3", 0.2, 0.29)
                d.vline("M3", px, min(py, yt), max(py, yt))
                d.join(px, yt, "M2", "M3")
            d.hline("M2", b[i][end][0] - 0.15, b[i + 1][end][0] + 0.15, yt)
        for j, net in ((0, "Y%d" % k), (9, "B%d" % k)):
            px, py = b[j][1]
            d.via(px, py, "M1", "M4", 0.2, 0.29)
            d.vline("M4", px, py, ych[net])
            d.join(px, ych[net], "M3", "M4")
    (fb, ft), = bars["F"]
    GEO["rf_vb"], GEO["rf_y"] = ft, fb
    return bars


# =====================================================================
# LOGIC, SWITCHES AND THE HELPER
# =====================================================================
def logic(d):
    """EN -> ENB -> ENR and LN -> LNB -> LNR, restore inverters at VDD levels."""
    yi = 12.0
    x = 200.0
    inv = []
    for k in range(4):
        i = inverter(d, x, yi, *INV)
        inv.append(i)
        x = i["p"]["x1"] + 3.0
    for a, z in ((inv[0], inv[1]), (inv[2], inv[3])):
        chain(d, a, z)
    # outputs up to their lines: ENB, ENR, LNR
    for i, yl in ((inv[0], Y_ENB), (inv[1], Y_ENR), (inv[3], Y_LNR)):
        xo = i["out"][0] + 0.15
        yo = (i["out"][1] + i["out"][3]) / 2
        d.via(xo, yo, "M2", "M3", 0.3, 0.29)
        d.vline("M3", xo, yo, yl)
        d.join(xo, yl, "M2", "M3")
    # pins EN and LN: Metal3 down from the gate, Metal2 at the edge
    for i, name in ((inv[0], "EN"), (inv[2], "LN")):
        xg = i["g"][0] - 1.2
        yg = (i["g"][1] + i["g"][3]) / 2
        d.box("M1", xg - 0.3, i["g"][1], i["g"][0] + 0.1, i["g"][3])
        d.via(xg, yg, "M1", "M3", 0.2, 0.29)
        d.vline("M3", xg, 1.8, yg)
        d.join(xg, 1.8, "M2", "M3")
        d.vline("M2", xg, 0.0, 1.8)
        d.label("M2", name, xg, 0.3)
    # rails: each tie down to the bottom tie row; VDD along Metal2, up to its line
    for i in inv:
        d.box("M1", i["n"]["x0"] + 0.2, 1.0, i["n"]["x0"] + 0.8, yi - 1.6)
    xv0, xv1 = inv[0]["p"]["x0"], inv[-1]["p"]["x1"] + 1.0
    d.box("M2", xv0, yi - 3.1, xv1, yi - 2.5)
    d.via(xv1 - 0.3, yi - 2.8, "M2", "M3", 0.3, 0.6)
    d.vline("M3", xv1 - 0.3, yi - 2.8, Y_VDD)
    d.join(xv1 - 0.3, Y_VDD, "M2", "M3")
    GEO["logic"] = (200.0, xv1)


def east_end(d, pr):
    """Tracks out of the PMOS row's east end; the helper XMPF; the power-down switches."""
    xl = pr["x1"]
    xy, xv, xx = xl + 2.0, xl + 4.0, xl + 6.0
    GEO["x_east"] = (xy, xv, xx)
    d.hline("M4", xl, xy + 0.15, pr["out"]["Y"])
    d.hline("M4", xl, xv + 0.15, pr["out"]["VBN"])
    d.hline("M4", xl, xx + 0.15, pr["out"]["X"])
    # VBN up to its line to the west edge (Metal4 riser, Metal3 line)
    d.vline("M4", xv, pr["out"]["VBN"], Y_VBN)
    d.join(xv, Y_VBN, "M3", "M4")
    d.hline("M3", 0.0, xv + 0.15, Y_VBN)
    d.label("M3", "VBN", 0.5, Y_VBN)
    # X up to its lines: Metal3 west to the units, Metal4 east to XCX
    d.vline("M4", xx, pr["out"]["X"], Y_XLINE)
    d.join(xx, Y_XLINE, "M3", "M4")
    # down to the switches: Metal3 from each track
    for x, net in ((xy, "Y"), (xv, "VBN"), (xx, "X")):
        d.join(x, pr["out"][net], "M3", "M4")
    # XMPF: own n-well on Y; source Y, drain VSS, gate X
    xf = xl + 10.0
    m = mos(d, "pmos", *XMPF, xf, YP0)
    yg = (m["g"][1] + m["g"][3]) / 2
    d.box("M1", xx - 0.15, m["g"][1], m["g"][0] + 0.3, m["g"][3])
    d.via(xx, yg, "M1", "M3", 0.2, 0.29)
    ys = (m["s"][1] + m["s"][3]) / 2
    d.via(m["s"][0] + 0.3, ys, "M1", "M2", 0.3, 0.29)
    d.hline("M2", xy - 0.15, m["s"][0] + 0.45, ys)
    d.join(xy, ys, "M2", "M3")
    tap(d, "ntap1", m["x0"], YP0 - 3.2, m["x1"] - m["x0"], 1.0)
    d.box("M1", m["x0"], YP0 - 2.4, m["x0"] + 0.6, m["s"][3])
    d.box("NWell", m["x0"] - 1.2, YP0 - 4.0, m["x1"] + 1.2, YP0 + m["wf"] + 1.0)
    xd = (m["d"][0] + m["d"][2]) / 2
    d.via(xd, (m["d"][1] + m["d"][3]) / 2, "M2", "M3", 0.3, 1.0)
    d.vline("M3", xd, 0.7, (m["d"][1] + m["d"][3]) / 2)
    d.join(xd, 0.7, "M1", "M3")
    GEO["xmpf"] = m
    # power-down switches (gate ENB), drain strip under each drop, sources on one Metal1 line;
    # XMVBN under XMVD
    from draw import fingers
    ysw = 12.0
    xs1 = fingers(pcell("nmos", w="%gu" % SW[0], l="%gu" % SW[1], ng=SW[2]))[0][1]
    sws = {}
    for x, net in ((xy, "Y"), (xv, "VBN"), (xx, "X")):
        m = mos(d, "nmos", *SW, x - xs1, ysw)
        pads(d, m)
        sws[net] = m
        d.via(x, (m["d"][1] + m["d"][3]) / 2, "M2", "M3", 0.2, 0.29)
        xg = (m["g"][0] + m["g"][2]) / 2
        yg = (m["g"][1] + m["g"][3]) / 2
        d.via(xg, yg, "M1", "M2", 0.2, 0.29)
        d.vline("M2", xg, yg, Y_ENB)
    d.box("M1", sws["Y"]["s"][0], sws["Y"]["s"][1], sws["X"]["s"][2], sws["Y"]["s"][3])
    for net in ("Y", "X"):
        x0 = sws[net]["xs"][0]
        d.box("M1", x0 - 0.15, 1.0, x0 + 0.15, sws[net]["s"][1])
    xs1b = fingers(pcell("nmos", w="%gu" % XMVBN[0], l="%gu" % XMVBN[1], ng=XMVBN[2]))[0][1]
    m = mos(d, "nmos", *XMVBN, xv - xs1b, 4.5)
    yd = (m["d"][1] + m["d"][3]) / 2
    d.via(xv, yd, "M2", "M3", 0.2, 0.29)
    xg = (m["g"][0] + m["g"][2]) / 2
    yg = (m["g"][1] + m["g"][3]) / 2
    d.via(xg, yg, "M1", "M2", 0.2, 0.29)
    d.box("M2", xg - 0.26, m["g"][1], xv + 0.15, m["g"][3])
    d.box("M2", xv - 0.15, yd, xv + 0.15, m["g"][3])
    d.box("M1", m["xs"][0] - 0.15, 1.0, m["xs"][0] + 0.15, m["s"][1])
    tops = {"Y": yd, "VBN": yd, "X": yd}
    for x, net in ((xy, "Y"), (xv, "VBN"), (xx, "X")):
        yb = yd if net == "VBN" else (sws[net]["d"][1] + sws[net]["d"][3]) / 2
        d.vline("M3", x, yb, pr["out"][net])
    m = sws["X"]
    GEO["x_switch_end"] = m["x1"]


def west_end(d, pr, nr):
    """XMNS (DN to GP, gate ENR) and XMPU (GP pull-up) west of the rows; IREF's pin."""
    # XMNS: sources DN, drain GP, gate ENR
    m = mos(d, "nmos", *XMNS, 134.0, YN0)
    xs = m["s"][0] + 0.3
    d.via(xs, (m["s"][1] + m["s"][3]) / 2, "M1", "M4", 0.2, 0.29)
    d.vline("M4", xs, (m["s"][1] + m["s"][3]) / 2, nr["out"]["DN"])
    d.hline("M4", xs - 0.15, nr["x0"], nr["out"]["DN"])
    xd = (m["d"][0] + m["d"][2]) / 2
    yd = (m["d"][1] + m["d"][3]) / 2
    d.via(xd, yd, "M2", "M3", 0.2, 1.0)
    d.vline("M3", xd, yd, pr["out"]["GP"])
    d.join(xd, pr["out"]["GP"], "M3", "M4")
    d.hline("M4", xd - 0.15, pr["x0"], pr["out"]["GP"])
    xg = (m["g"][0] + m["g"][2]) / 2
    yg = (m["g"][1] + m["g"][3]) / 2
    d.via(xg, yg, "M1", "M2", 0.2, 0.29)
    d.vline("M2", xg, yg, Y_ENR)
    tap(d, "ptap1", m["x0"], 3.4, m["x1"] - m["x0"], 1.0)
    d.box("M1", m["x0"], 1.0, m["x0"] + 0.6, 3.6)
    # XMPU: GP to VDD while ENR is low; in the row's n-well
    u = mos(d, "pmos", *SW, 138.0, 32.0)
    pads(d, u)
    xd = (u["d"][0] + u["d"][2]) / 2
    yd = (u["d"][1] + u["d"][3]) / 2
    d.via(xd, yd, "M2", "M4", 0.2, 0.29)
    d.vline("M4", xd, yd, pr["out"]["GP"])
    xg = (u["g"][0] + u["g"][2]) / 2
    yg = (u["g"][1] + u["g"][3]) / 2
    d.via(xg - 0.3, yg, "M1", "M3", 0.2, 0.29)
    d.box("M1", xg - 0.45, u["g"][1], u["g"][2], u["g"][3])
    d.vline("M3", xg - 0.3, Y_ENR, yg)
    d.join(xg - 0.3, Y_ENR, "M2", "M3")
    d.box("M1", u["s"][0], pr["rail"] - 0.4, u["s"][0] + 0.6, u["s"][3])
    d.box("M1", u["s"][0], pr["rail"] - 0.4, pr["x0"] + 1.0, pr["rail"] + 0.4)
    d.box("NWell", u["x0"] - 1.2, pr["rail"] - 1.3, pr["x0"], u["g"][3] + 1.0)
    # IREF: its track west to a Metal2 drop to the edge
    xi = nr["x0"] - 1.5
    d.hline("M4", xi - 0.15, nr["x0"], nr["out"]["IREF"])
    d.join(xi, nr["out"]["IREF"], "M2", "M4")
    d.vline("M2", xi, 0.0, nr["out"]["IREF"])
    d.label("M2", "IREF", xi, 0.3)
    # NMOS row's tie row down to the bottom tie row
    d.box("M1", nr["x0"], 1.0, nr["x0"] + 0.6, nr["rail"])


# =====================================================================
# ROUTES
# =====================================================================
def routes(d, pr, ych, bars):
    # M2 lines between the rows
    xl, xr = 131.0, GEO["x_switch_end"] + 1.0
    lg0, lg1 = GEO["logic"]
    d.hline("M2", 134.0, lg1, Y_ENR)
    d.hline("M2", lg0, xr, Y_ENB)
    d.hline("M2", xl - 0.15, xr, Y_VDD)
    d.hline("M2", 142.0 - 0.2, lg1, Y_LNR)
    d.vline("M2", 142.0, Y_LNR, 67.2, 0.4)
    # VDD line to the PMOS row's tie row, the switches' n-well, and the pin
    for x in (pr["x0"] + 4.0, (pr["x0"] + pr["x1"]) / 2, pr["x1"] - 4.0):
        d.join(x, Y_VDD, "M2", "M3")
        d.vline("M3", x, Y_VDD, pr["rail"])
        d.join(x, pr["rail"], "M1", "M3")
    tx, ty = GEO["ps_tap"]
    d.join(tx, ty, "M1", "M4")
    d.vline("M4", tx, Y_VDD, ty)
    d.join(tx, Y_VDD, "M2", "M4")
    d.vline("M3", 196.0, 0.0, Y_VDD)
    d.join(196.0, Y_VDD, "M2", "M3")
    d.label("M3", "VDD", 196.0, 0.3)
    # bottom tie row (VSS) along the whole cell, and the west edge's VSS up to the units' ties
    tap(d, "ptap1", 0.2, 0.2, W_CELL - 0.4, 1.0)
    d.label("M1", "VSS", 0.6, 0.7)
    d.vline("M3", 1.0, 0.7, 75.3)
    d.join(1.0, 0.7, "M1", "M3")
    d.box("M1", 0.6, 74.8, XQ[0] - 3.0, 75.8)
    d.join(1.0, 75.3, "M1", "M3")
    # VB on TopMetal1: the exit, the tongue into C_f's first plate, VSS lines beside
    xf = GEO["rf_vb"][0]
    d.box("TM1", 0.0, VB_EXIT[0], xf + 2.5, VB_EXIT[1])
    d.box("TM1", xf - 2.5, VB_EXIT[0], xf + 2.5, slot(1, 0)[1] + 1.0)
    d.label("TM1", "VB", 1.0, sum(VB_EXIT) / 2)
    d.via(xf, sum(VB_EXIT) / 2, "M4", "TM1", 3.0, 3.0)
    ytop = GEO["cfm_gates"][-1]
    d.via(xf, GEO["rf_vb"][1], "M1", "M4", 0.2, 0.29)
    d.vline("M4", xf, GEO["rf_vb"][1], ytop)
    for yg in GEO["cfm_gates"]:
        d.join(xf, yg, "M1", "M4")
    d.box("TM1", 0.0, 74.0, xf - 4.2, 78.0)
    d.box("TM1", 0.0, 62.0, xf - 4.2, 66.0)
    d.via(1.0, 64.0, "M3", "TM1", 1.8, 1.8)
    # Y: XRF's lower end along the bottom to the switches' sources and the Y track
    fx, fy = GEO["rf_y"]
    d.via(fx, fy, "M1", "M3", 0.2, 0.29)
    d.vline("M3", fx, 1.0, fy)
    d.hline("M3", fx - 0.15, 111.15, 1.0)
    d.join(111.0, 1.0, "M3", "M4")
    d.vline("M4", 111.0, 1.0, GEO["y_ps_s"])
    d.join(111.0, GEO["y_ps_s"], "M1", "M4")
    d.join(111.0, 53.5, "M3", "M4")
    d.hline("M3", 111.0 - 0.15, 160.15, 53.5)
    d.join(160.0, 53.5, "M3", "M4")
    d.vline("M4", 160.0, pr["out"]["Y"], 53.5)
    # X: from the units' X bar under the plates to the east end
    xy, xv, xx = GEO["x_east"]
    d.vline("M3", XQ[-1] + 2.0, YQ + 3.0, Y_XLINE)
    d.hline("M3", XQ[-1] + 2.0 - 0.15, xx + 0.15, Y_XLINE)
    # the units' channel and its risers to the lines under the plates
    xs = {n: [] for n in CH_NETS}
    for k in range(1, 5):
        xs["Y%d" % k].append(bars[k][0][1][0])
        xs["B%d" % k] += [bars[k][9][1][0], XQ[k - 1] - 0.5]
        xs["Y%d" % k].append(GEO["x_ps"][k - 1])
    xs["B2"].append(GEO["x_mb"][0])
    xs["B4"].append(GEO["x_mb"][1])
    yu = {}
    for j, n in enumerate(CH_NETS):
        xr_ = X_RISE + 0.6 * j
        yu[n] = Y_UNDER + 0.6 * j
        xs[n].append(xr_)
        d.hline("M3", min(xs[n]) - 0.15, max(xs[n]) + 0.15, ych[n])
        d.join(xr_, ych[n], "M3", "M4")
        d.vline("M4", xr_, ych[n], yu[n])
        d.join(xr_, yu[n], "M3", "M4")
    return yu


def unit_caps(d, yu):
    """The units' bypass caps: B_k on the bottom plates from below, Y_k to the top plates
    through an island beside them; XCX's top plate to X the same way."""
    x0 = X_RISE

    def island(x, y, tx0, tx1):
        d.via(x, y, "M4", "TM1", 1.6, 3.0)
        d.box("TM1", tx0, y - 2.0, tx1, y + 2.0)

    # unit 1: plates in column 6, island in the channel west of them
    xc6, yr1 = slot(1, 6)
    xi = xc6 - CH / 2 - 1.0
    d.hline("M3", x0 + 0.0 - 0.15, xi + 0.15, yu["Y1"])
    d.join(xi, yu["Y1"], "M3", "M4")
    d.vline("M4", xi, yu["Y1"], yr1 + 37.5)
    island(xi, yr1 + 37.5, xi - 0.9, xc6 + 2.0)
    d.hline("M3", x0 + 0.6 - 0.15, xc6 + 8.15, yu["B1"])
    d.via(xc6 + 8.0, yu["B1"], "M3", "M5", 0.6, 0.29)
    # units 2-4: plates in columns 7 and 8, islands in the east channel
    xe = slot(1, 8)[0] + C_B
    for k, xi in ((2, X_RIGHT + 1.9), (3, X_RIGHT + 3.9), (4, X_RIGHT + 5.9)):
        r = UNIT_SLOTS[k][1][0]
        yr = slot(r, 8)[1]
        n = "Y%d" % k
        d.hline("M3", x0 + 0.6 * CH_NETS.index(n) - 0.15, xi + 0.15, yu[n])
        d.join(xi, yu[n], "M3", "M4")
        d.vline("M4", xi, yu[n], yr + 37.5)
        island(xi, yr + 37.5, xe - 2.0, xi + 0.9)
    n = "B2"
    xb = slot(1, 7)[0] + 11.0
    d.hline("M3", x0 + 0.6 * CH_NETS.index(n) - 0.15, xb + 0.15, yu[n])
    d.via(xb, yu[n], "M3", "M5", 0.6, 0.29)
    for k, xb in ((3, xe - 4.0), (4, xe - 2.0)):
        n = "B%d" % k
        r = UNIT_SLOTS[k][1][0]
        yb = slot(r, 8)[1] + 12.0
        d.hline("M3", x0 + 0.6 * CH_NETS.index(n) - 0.15, xb + 0.15, yu[n])
        d.join(xb, yu[n], "M3", "M4")
        d.vline("M4", xb, yu[n], yb)
        d.via(xb, yb, "M4", "M5", 0.6, 0.6)
    # XCX: X on Metal4 east under the plates, down to an island beside XCX2
    xy, xv, xx = GEO["x_east"]
    xcx, ycx = slot(*CX_SLOTS[1])
    xi = xcx + C_XP + 8.0
    d.hline("M4", xx - 0.15, xi + 0.15, Y_XLINE)
    d.vline("M4", xi, ycx + 30.0, Y_XLINE)
    island(xi, ycx + 30.0, xcx + C_XP - 2.0, xi + 0.9)


# =====================================================================
# CELL
# =====================================================================
def draw_bias():
    d = Drawing("bias")
    caps(d)
    xcap(d)
    ych = units(d)
    bars = rf_array(d, ych)
    pr, nr = mirrors(d)
    logic(d)
    east_end(d, pr)
    west_end(d, pr, nr)
    yu = routes(d, pr, ych, bars)
    unit_caps(d, yu)
    return d


# =====================================================================
# PLACE IN THE MACRO AND THE WIRING INCLUDE FOR THE TOP NETLIST
# =====================================================================
# Architecture 9.2: E_L and VSS at the bottom beside the tail, so the cell stands right of the
# core with its bottom on the tail's; layout/vco.py will draw the straps assumed here.
AT = (275.0, -95.6)                    # the cell's lower left in the macro (the core ends at 269.2)
VSS_PIN = (150.0, -95.6)               # the macro's VSS pin, the emitter coil's return, right of the tail
TM1_T = 2.0                            # um, TopMetal1 thickness
STRAP = dict(w=6.0, gap=2.0, wr=4.0)   # the macro's VB strap between two VSS lines, TopMetal1
EXIT = dict(w=VB_EXIT[1] - VB_EXIT[0], gap=2.0, wr=4.0)   # the cell's own exit, as drawn
RETURN_W = 10.0                        # the units' return line on TopMetal2


def tail_vb_port(path="build/gds/tail.gds"):
    """East edge of the tail's VB on TopMetal1 (the label's shape) and its y, in the macro."""
    if not os.path.exists(path):
        raise RuntimeError("%s is missing: layout/core.py draws it first (make gds)" % path)
    t = pya.Layout()
    t.read(path)
    top = t.top_cell()
    for sh in top.each_shape(t.layer(126, 25)):
        if sh.is_text() and sh.text.string == "VB":
            p = sh.text.trans.disp
            tm1 = pya.Region(top.begin_shapes_rec(t.layer(126, 0))).merged()
            for poly in tm1.each():
                if poly.inside(p) or poly.bbox().contains(p):
                    b = poly.bbox()
                    return b.right * t.dbu, p.y * t.dbu
    raise RuntimeError("%s: no VB label on a TopMetal1 shape" % path)


def loop_l(l, g):
    """Loop inductance of a line between two returns (H): L_s - 2 M + (L_r + M_rr) / 2."""
    pitch = g["w"] / 2 + g["gap"] + g["wr"] / 2
    ls, lr = l_self(l, g["w"], TM1_T), l_self(l, g["wr"], TM1_T)
    return ls - 2 * m_par(l, pitch) + (lr + m_par(l, 2 * pitch)) / 2


def write_parasitics(path):
    xport, yport = tail_vb_port()
    l_strap = AT[0] - xport
    l_exit = GEO["rf_vb"][0]
    l_tongue = slot(1, 0)[1] + 1.0 - VB_EXIT[1]
    y_exit = AT[1] + sum(VB_EXIT) / 2
    if abs(y_exit - yport) > 3.0:
        raise RuntimeError("VB leaves the cell %.1f um from the tail's VB port" % (y_exit - yport))
    lvb = loop_l(l_strap, STRAP) + loop_l(l_exit, EXIT) + l_self(l_tongue, 5.0, TM1_T)
    lself = l_self(l_strap, STRAP["w"], TM1_T) + l_self(l_exit, EXIT["w"], TM1_T)
    rvb = (RSH["TM1"] * (l_strap / STRAP["w"] + l_strap / STRAP["wr"] / 2)
           + RSH["TM1"] * (l_exit / EXIT["w"] + l_exit / EXIT["wr"] / 2))
    # VSSR: the cell's Metal2 bus as equal unit currents see it (LP, four units on), and the
    # macro's TopMetal2 line: down the cell's west edge and west along the bottom to VSS
    rpu = RSH["M2"] / (VSSR_BUS[1] - VSSR_BUS[0])
    xs = [0.0] + XQ
    n = len(XQ)
    drops, v = [], 0.0
    for k in range(n):
        v += rpu * (xs[k + 1] - xs[k]) * (n - k)
        drops.append(v)
    r_bus = sum(drops) / n / n
    l_ret = (AT[1] + sum(VSSR_BUS) / 2 - VSS_PIN[1]) + (AT[0] - VSS_PIN[0])
    r_ret = RSH["TM2"] * l_ret / RETURN_W
    out = ["* generated by layout/bias.py from the drawn bias block and its place in the macro; do not edit",
           "* Place: the cell's lower left at (%.1f, %.1f) um, right of the core, its bottom on the tail's." % AT,
           "* VB, TopMetal1 from the tail's VB port (east edge at x %.2f um) to C_f's first plate:" % xport,
           "*   the macro's strap %.1f um, %.0f um wide between %.0f um VSS lines %.0f um away;"
           % (l_strap, STRAP["w"], STRAP["wr"], STRAP["gap"]),
           "*   the cell's exit %.1f um, %.0f um wide between %.0f um VSS lines %.0f um away; the tongue %.1f um."
           % (l_exit, EXIT["w"], EXIT["wr"], EXIT["gap"], l_tongue),
           "*   Loop inductance with the VSS lines as return, L_s - 2 M + (L_r + M_rr) / 2 a section:",
           "*   %.1f pH (the strap and exit's partial self inductance alone: %.1f pH); R of line and returns." % (
               lvb * 1e12, lself * 1e12),
           "* VSSR, the units' R_E returns, on no substrate tie: the cell's Metal2 bus as four equal unit",
           "*   currents see it (%.3f ohm) and the macro's TopMetal2 line, %.0f um wide, %.1f um to the VSS pin (%.3f ohm)."
           % (r_bus, RETURN_W, l_ret, r_ret),
           ".subckt bias_wires VB_B VB VSSR VSS",
           "RVB VB_B nvb %.4f" % rvb,
           "LVB nvb VB %.2fp" % (lvb * 1e12),
           "RSR VSSR VSS %.4f" % (r_bus + r_ret),
           ".ends bias_wires", ""]
    with open(path, "w") as f:
        f.write("\n".join(out))


if __name__ == "__main__":
    bias = draw_bias()
    write(bias, "build/gds/bias.gds")
    write_parasitics("build/gds/bias_parasitics.spice")
