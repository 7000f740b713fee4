# Draws the buffer (followers, sink row, coupling MIMs) on the kit's PCells, above the core's top edge.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import XN0, XN1, XP0, XP1  # noqa: E402
from draw import RSH, Drawing, l_self, mos, pcell, tap, write  # noqa: E402

# ---- DEVICE SIZES (cells/buf.spice)
FOLLOWER = dict(w=40.0, l=0.13, ng=10)
SINK = dict(w=2.0, l=1.0)
SINK_ORDER = "ABBA" * 5            # A on SP, B on SN: common centroid, one dummy at each end
CC = 16.0                          # coupling MIM side

# ---- PLACE IN THE MACRO (the core's coordinates)
CORE_TOP = 226.0                   # the core's top edge, where its bus meets the coil's ports
XF = 42.0                          # followers' source side; turned, their gates face the bus
YFN, YFP = 2.2, 9.2                # followers above the core's top edge
YS = 3.0                           # sink row's active, above the tie row
SINK_PITCH = 2.0
XS0 = XF + 4.0
YMN, YMP = 2.5, 20.5               # coupling MIMs stacked at the row's end, OUTN side lower
Y_SN, Y_SP = 3.65, 5.9             # source lines on Metal3, SN over the drains, SP beyond the gates
GEO = {}


def follower():
    """One follower in its own cell, drawn upright; the top cell turns it by 90 degrees.

    Its gate bar, drain bar and source bar each carry a Metal2 strip, so the turned device
    offers gate (left), drain (middle) and source (right) on Metal2."""
    f = Drawing("buf_follower")
    m = mos(f, "nmos", FOLLOWER["w"], FOLLOWER["l"], FOLLOWER["ng"], 0.0, 0.0)
    g, s = m["g"], m["s"]
    for i in range(4):
        x = g[0] + 0.5 + i * (g[2] - g[0] - 1.0) / 3
        f.via(x, (g[1] + g[3]) / 2, "M1", "M2", 0.8, 0.29)
        xs = s[0] + 0.6 + i * (s[2] - s[0] - 1.2) / 3
        f.via(xs, (s[1] + s[3]) / 2, "M1", "M2", 1.0, 0.4)
    f.box("M2", *g)
    f.box("M2", *s)
    return f, m


def turned(box, x, y):
    """A box of the upright follower cell, in the top cell after a 90 degree turn at (x, y)."""
    x1, y1, x2, y2 = box
    return (x - y2, y + x1, x - y1, y + x2)


def draw_buf():
    d = Drawing("buf")
    y0 = CORE_TOP
    f, m = follower()
    gate = turned(m["g"], 0.0, 0.0)
    drain = turned(m["d"], 0.0, 0.0)
    src = turned(m["s"], 0.0, 0.0)
    yc = (gate[1] + gate[3]) / 2                   # the turned device's centre in y
    for yf in (YFN, YFP):
        d.place(f.cell, XF, y0 + yf, rot=90)

    # BUS TAPS
    # TopMetal1 pads on the bus lines' ends; the assembly runs the bus over them to the coil
    for name, x0, x1, bot, yv in (("OUTP", XP0, XP1, "M3", 1.5), ("OUTN", XN0, XN1, "M4", 3.0)):
        d.box("TM1", x0, y0, x1, y0 + 4.0)
        d.via((x0 + x1) / 2, y0 + yv, bot, "TM1", x1 - x0 - 2.0, 1.0)
        d.label("TM1", name, (x0 + x1) / 2, y0 + 2.0)
    xg = XF + gate[0]                              # left edge of the gate strips
    # OUTN lead on Metal4 to the lower follower
    d.box("M4", XN0 + 0.5, y0 + 2.5, xg + 0.5, y0 + 3.5)
    d.box("M4", xg - 0.1, y0 + YFN + 0.3, xg + 0.4, y0 + YFN + gate[3] - 0.3)
    for dy in (1.2, 4.2):
        d.via(xg + 0.145, y0 + YFN + dy, "M2", "M4", 0.29, 0.8)
    # OUTP lead on Metal3, past the lower follower to the upper one
    xl = xg - 3.0
    d.box("M3", XP0 + 0.5, y0 + 1.0, xl + 1.0, y0 + 2.0)
    d.box("M3", xl, y0 + 1.0, xl + 1.0, y0 + YFP + yc + 0.5)
    d.box("M3", xl, y0 + YFP + yc - 0.5, xg + 0.4, y0 + YFP + yc + 0.5)
    d.box("M3", xg - 0.1, y0 + YFP + 0.5, xg + 0.4, y0 + YFP + gate[3] - 0.3)
    for dy in (1.4, 4.0):
        d.via(xg + 0.145, y0 + YFP + dy, "M2", "M3", 0.29, 0.8)
    GEO["lead_P"] = (xl - (XP0 + XP1) / 2) + (YFP + yc - 1.5) + (xg - xl)
    GEO["lead_N"] = (xg - (XN0 + XN1) / 2) + (YFN + yc - 3.0)

    # FOLLOWER DRAINS ON VDD
    xd = XF + (drain[0] + drain[2]) / 2
    for yf in (YFN, YFP):
        d.via(xd, y0 + yf + yc, "M2", "M3", drain[2] - drain[0] - 0.6, drain[3] - drain[1] - 0.6)
    ytop = YMP + CC + 1.0
    d.box("M3", xd - 1.5, y0 + YFN + drain[1], xd + 1.5, y0 + ytop)
    d.label("M3", "VDD", xd, y0 + ytop - 1.0)

    # FOLLOWER SOURCES
    xsrc = XF + (src[0] + src[2]) / 2
    for yf in (YFN, YFP):
        d.via(xsrc, y0 + yf + yc, "M2", "M3", 0.29, src[3] - src[1] - 0.8)
        d.box("M3", xsrc - 0.2, y0 + yf + src[1] + 0.2, xsrc + 0.2, y0 + yf + src[3] - 0.2)
    # SN: the lower follower straight into its line
    # SP: the upper follower across and down into its line, above SN
    xv = xsrc + 1.3
    d.box("M3", xsrc - 0.2, y0 + YFP + yc - 0.3, xv + 0.3, y0 + YFP + yc + 0.3)
    d.box("M3", xv - 0.3, y0 + Y_SP - 0.2, xv + 0.3, y0 + YFP + yc + 0.3)

    # SINK ROW
    # twenty 2/1 units between two dummies, sources on the tie row, gates on one VBN line
    kinds = "D" + SINK_ORDER + "D"
    units = []
    for i, k in enumerate(kinds):
        x = XS0 + i * SINK_PITCH
        u = mos(d, "nmos", SINK["w"], SINK["l"], 1, x, y0 + YS, drn="bar" if k == "D" else "m2")
        units.append((k, u))
        if k == "D":
            # dummy: gate on its outer strip, both strips on the source bar (VSS)
            xo = u["xs"][0] if i == 0 else u["xs"][-1]
            d.box("M1", xo - 0.08, u["s"][1], xo + 0.08, u["g"][3])
            d.box("M1", min(xo - 0.08, u["g"][0]), u["g"][1], max(xo + 0.08, u["g"][2]), u["g"][3])
        else:
            xdr = u["xs"][1]
            if k == "A":
                d.box("M2", xdr - 0.15, u["d"][3] - 0.1, xdr + 0.15, y0 + Y_SP + 0.2)
            d.via(xdr, y0 + (Y_SP if k == "A" else Y_SN), "M2", "M3", 0.2, 0.2)
    act = [u for k, u in units if k != "D"]
    row0, row1 = units[0][1]["x0"], units[-1][1]["x1"]
    d.box("M1", act[0]["g"][0], act[0]["g"][1], act[-1]["g"][2], act[-1]["g"][3])
    d.label("M1", "VBN", (act[0]["g"][0] + act[0]["g"][2]) / 2, (act[0]["g"][1] + act[0]["g"][3]) / 2)
    # source lines over the row, 2 um apart: side by side at 0.3 um they held 10 fF SP to SN
    xmc = row1 + 3.0
    x_end = xmc + CC + 3.0
    d.box("M3", xsrc - 0.2, y0 + Y_SN - 0.15, xmc + CC - 1.0, y0 + Y_SN + 0.15)
    d.box("M3", xv - 0.3, y0 + Y_SP - 0.15, row1 + 1.3, y0 + Y_SP + 0.15)
    # tie row under the followers and sinks, the sources' bar joined to it
    tap(d, "ptap1", XF - 5.0, y0 + 0.3, row1 - XF + 5.0, 1.0)
    d.box("M1", row0, y0 + 0.5, row1, units[0][1]["s"][3])
    d.label("M1", "VSS", XF - 3.0, y0 + 0.8)
    # a second tie above the followers, strapped down their source side to the row
    tap(d, "ptap1", XF - 4.4, y0 + YFP + 6.1, 6.0, 1.0)
    d.box("M1", XF + 1.2, y0 + 0.6, XF + 1.5, y0 + YFP + 6.6)
    # VBN down and out to the divider's edge on Metal4, under the MIMs' column
    gl = act[-1]["g"]
    yg = (gl[1] + gl[3]) / 2
    d.via(gl[0] + 0.35, yg, "M1", "M4", 0.29, 0.29)
    d.box("M4", gl[0] + 0.1, y0 + 0.8, gl[0] + 0.6, yg + 0.25)
    d.box("M4", gl[0] + 0.1, y0 + 0.8, x_end, y0 + 1.3)

    # COUPLING MIMS
    # a column at the row's end, so that DIVP and DIVN leave alike; bottom plates (Metal5)
    # on the follower sources, top plates (TopMetal1) on DIVP and DIVN
    for ym in (YMN, YMP):
        d.place(pcell("cmim", w="%gu" % CC, l="%gu" % CC), xmc, y0 + ym)
    # SN from under its plate; SP up beside the OUTN plate and across under its own
    yps = YMP + 2.5
    d.box("M3", row1 + 0.7, y0 + Y_SP - 0.15, row1 + 1.3, y0 + yps + 0.3)
    d.box("M3", row1 + 0.7, y0 + yps - 0.3, xmc + CC - 1.0, y0 + yps + 0.3)
    for i in range(5):
        xv5 = xmc + 2.0 + i * (CC - 4.0) / 4
        d.via(xv5, y0 + Y_SN, "M3", "M5", 0.29, 0.29)
        d.via(xv5, y0 + yps, "M3", "M5", 0.29, 0.6)
    for name, ym in (("DIVN", YMN), ("DIVP", YMP)):
        d.box("TM1", xmc + CC - 2.0, y0 + ym + 4.0, x_end, y0 + ym + CC - 4.0)
        d.label("TM1", name, x_end - 1.0, y0 + ym + CC / 2)
    GEO["out_P"] = GEO["out_N"] = x_end - (xmc + CC)
    GEO["box"] = (XP0, y0, x_end, y0 + ytop)
    return d


def check_core_top(path):
    """The core's drawing must end where this cell starts."""
    if not os.path.exists(path):
        raise RuntimeError("%s is missing: make gds draws core before buf" % path)
    ly = pya.Layout()
    ly.read(path)
    top = ly.top_cell().dbbox().top
    if abs(top - CORE_TOP) > 1e-3:
        raise RuntimeError("core's top edge is at %.3f um, buf.py expects %.3f" % (top, CORE_TOP))


def report():
    """Series R and L of the gate leads and the outputs (Metal3, Metal4, TopMetal1 bars)."""
    for side, lead, metal, w in (("OUTP", GEO["lead_P"], "M3", 1.0), ("OUTN", GEO["lead_N"], "M4", 1.0)):
        print("buf.py: %s gate lead %.1f um of %s: %.2f ohm, %.0f pH" %
              (side, lead, metal, RSH[metal] * lead / w, l_self(lead, w, 0.5) * 1e12))
    for side in ("P", "N"):
        ln = GEO["out_" + side]
        print("buf.py: DIV%s output %.1f um of TopMetal1: %.3f ohm, %.0f pH" %
              (side, ln, RSH["TM1"] * ln / 2.0, l_self(ln, 2.0, 2.0) * 1e12))
    x0, y0, x1, y1 = GEO["box"]
    print("buf.py: cell %.1f x %.1f um" % (x1 - x0, y1 - y0))


if __name__ == "__main__":
    check_core_top("build/gds/core.gds")
    buf = draw_buf()
    write(buf, "build/gds/buf.gds")
    report()
