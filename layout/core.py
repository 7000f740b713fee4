# Draws the VCO core (pair, varactors, bank, tank bus) and the resonant tail on the kit's PCells.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (RSH, Drawing, chain, cmim, inverter, l_self, li, ly, m_par, mos, pcell, res,  # noqa: E402
                  rppd, snap, tap, write)

# ---- DEVICE SIZES (cells/xcp.spice, varactor.spice, cbank.spice, tail.spice)
PAIR = dict(w=200.0, l=0.13, ng=40)          # per side; drawn as two halves ABBA
VARACTOR = [                                   # segments of each side, nearest the bank first
    dict(w=80.0, l=0.5, ng=16, cc=36.8, tap="VVAR"),
    dict(w=80.0, l=0.5, ng=16, cc=36.8, tap="T1"),
    dict(w=80.0, l=0.5, ng=16, cc=36.8, tap="T2"),
]
VAR_RI = dict(w=0.5, l=95.0, b=1)              # 100 kohm at the gate
VAR_RB = dict(w=0.5, l=100.0, b=75)            # 4 Mohm to the tap
PW_R = dict(w=0.5, l=100.0, b=75)              # XRPW: 4 Mohm, the pair's p-well to VSS
PW_GAP = 0.65                                  # isolbox hole beyond the pair's diffusion and poly
PW_X = -19.5                                   # XRPW's pad side, left of the bank's MIMs
ISO_RING = 1.05                                # isolbox NWell ring width (the PCell's default)
LADDER = ["VVAR", "T1", "T2", "T3", "VDD"]     # rppd ladder nodes, VVAR up to VDD
VAR_RL = dict(w=0.5, l=95.0, b=5)              # 300 kohm each
BANK_FIXED = 19.3                              # Cf, OUTP top plate, OUTN bottom plate
BANK_BITS = [                                  # MSB first: MIM side, switch w and ng
    dict(bit=1, cb=23.3, w=144.0, ng=24),
    dict(bit=0, cb=16.4, w=72.0, ng=12),
]
BANK_RS = dict(w=0.5, l=20.0, b=4)             # Ra, Rc: switch node to mid point
BANK_RD = dict(w=0.5, l=40.0, b=4)             # Rd, Re: bias divider
TAIL_N, TAIL_PITCH = 10, 6.7                   # npn13G2 Nx=1 devices, pitch of their abutting rings
TAIL_CBE = 9.9
TAIL_CVB = (50.0, 34.0)                        # VB's local MIM, w x l (DR-30)
TAIL_RX = dict(w=20.0, l=2.3)                  # emitter R_x, rppd
TAIL_CX = 57.0                                 # R_x bypass, two cmim of this side (MIM.g: <= 5625 um2)
TAIL_CLAMP = dict(w=60.0, l=0.13, ng=12)
INV_S = ((1.0, 1), (2.0, 1))                   # bank restore inverter: nmos (w, ng), pmos (w, ng)
INV_D = ((2.0, 1), (4.0, 2))                   # bank switch-gate driver
INV_T1 = ((0.5, 1), (1.0, 1))                  # tail enable restore
INV_T2 = ((1.0, 1), (2.0, 1))

BUS_T = 5.0          # um, TopMetal1 and TopMetal2 metal thickness together
NW_CJ = 0.070e-15    # F/um2, n-well to substrate, zero bias (kit diodes.lib, outer well junction)
NW_CJSW = 0.47e-15   # F/um of well edge, same model
GEO = {}

# =====================================================================
# TAIL
# =====================================================================
def draw_tail():
    d = Drawing("tail")
    # CS bus at the top edge (the core abuts above)
    d.box("M3", 0.0, -2.0, 40.0, 0.0)
    d.label("M3", "CS", 20.0, -1.0)
    # ten npn13G2 Nx=1 in a row, each its own mismatch draw (design note 64); C on the upper
    # M1 strip, B lower, E on Metal2; pSD rings abut
    q = pcell("npn13G2", Nx=1)
    qx, qy = 4.0, -18.0
    xs = [qx + i * TAIL_PITCH for i in range(TAIL_N)]
    for x in xs:
        d.place(q, x, qy)
    # collectors: a Metal3 bar over the row, straps up to the CS bus left of the clamp
    # each C strip widened up on Metal1, so its via's Metal2 pad clears the emitter (M2.e)
    for x in xs:
        d.box("M1", x - 0.925, qy + 1.01, x + 0.925, qy + 2.15)
    rc = [d.via(x, qy + 1.7, "M1", "M3", 1.2, 0.8) for x in xs]
    d.box("M3", xs[0] - 0.925, qy + 1.0, xs[-1] + 0.925, qy + 3.4)
    cx0, cx1 = qx - 0.925, qx + 17.575
    straps = [cx0 + 1.0 + i * (cx1 - cx0 - 2.0) / 9 for i in range(10)]
    for xv in straps:
        d.box("M3", xv - 0.5, qy + 3.4, xv + 0.5, -1.0)
    xm = sum(straps) / len(straps)
    bar = RSH["M3"] * sum(abs(x - xm) for x in xs) / len(xs) / 2.4
    GEO["cs_tail"] = [1 / sum(1 / r for r in rc) + bar + RSH["M3"] * (-1.0 - qy - 3.4) / 1.0 / len(straps)]
    # base-emitter MIM right of the row: top plate VB, bottom plate EI
    cb = pcell("cmim", w="%gu" % TAIL_CBE, l="%gu" % TAIL_CBE)
    mx, my = xs[-1] + 9.4, qy - 8.0
    d.place(cb, mx, my)
    # emitters (EI): Metal2 bar through the row, a via to Metal5 at each emitter, Metal5 bar over
    # the row to the MIM's bottom plate and, from the row's middle, down to C_x
    d.box("M2", xs[0] - 0.925, qy - 0.785, xs[-1] + 0.925, qy + 0.77)
    re = [d.via(x, qy, "M2", "M5", 1.5, 1.2) for x in xs]
    d.box("M5", xs[0] - 1.0, qy - 2.0, mx + 0.2, qy + 2.0)
    xe = (xs[0] + xs[-1]) / 2
    GEO["e_tail"] = 1 / sum(1 / r for r in re) + RSH["M5"] * sum(abs(x - xe) for x in xs) / len(xs) / 4.0
    # C_x: two plates below the row, bottom plates (EI) joined on Metal5, top plates (E) on
    # TopMetal1; the bottom plates load the emitter tank with about 65 fF (design note 41).
    cx = pcell("cmim", w="%gu" % TAIL_CX, l="%gu" % TAIL_CX)
    xx, xy = 2.0, -38.0 - TAIL_CX
    xb = xx + TAIL_CX + 4.0
    d.place(cx, xx, xy)
    d.place(cx, xb, xy)
    d.box("M5", xe - 1.5, xy + TAIL_CX, xe + 1.5, qy)
    d.box("M5", xx + TAIL_CX, xy + 10.0, xb, xy + TAIL_CX - 10.0)
    d.box("TM1", xx + TAIL_CX - 2.0, xy + 20.0, xb + 2.0, xy + TAIL_CX - 20.0)
    # R_x right of C_x: upper head to EI on Metal5, lower head to E on TopMetal1 (C_x's top plates);
    # each head widened on Metal1 for four or five rows of cuts, about 0.2 ohm a head
    rx = pcell("rppd", w="%gu" % TAIL_RX["w"], l="%gu" % TAIL_RX["l"], b=0)
    rxx, rxy = xb + TAIL_CX + 4.0, xy + TAIL_CX / 2
    d.place(rx, rxx, rxy)
    rw, rl = TAIL_RX["w"], TAIL_RX["l"]
    d.box("M1", rxx + 0.02, rxy + rl + 0.13, rxx + rw - 0.02, rxy + rl + 2.4)
    d.via(rxx + rw / 2, rxy + rl + 1.4, "M1", "M5", rw - 1.0, 1.8)
    d.box("M5", xb + TAIL_CX - 1.0, rxy + rl + 0.4, rxx + rw - 0.3, rxy + rl + 2.4)
    d.box("M1", rxx + 0.02, rxy - 2.8, rxx + rw - 0.02, rxy - 0.13)
    d.via(rxx + rw / 2, rxy - 1.5, "M1", "TM1", rw - 1.0, 2.2)
    d.box("TM1", xb + TAIL_CX - 2.0, rxy - 2.8, rxx + rw - 0.3, rxy - 0.6)
    d.label("TM1", "E", xx + TAIL_CX / 2, xy + TAIL_CX / 2)
    # base: B strips to Metal3, across below the row to a landing beside the MIM, up to its top plate
    for x in xs:
        d.via(x, qy - 1.14, "M1", "M3", 0.7, 0.2)
    d.box("M3", xs[0] - 0.975, qy - 1.6, mx - 3.0, qy - 1.0)
    d.box("M3", mx - 4.6, my - 3.0, mx - 3.0, qy - 1.0)
    d.via(mx - 3.8, my - 2.2, "M3", "TM1", 1.6, 1.6)
    d.box("TM1", mx - 5.0, my - 3.2, mx + 8.0, my - 1.2)
    d.box("TM1", mx, my - 3.2, mx + 8.0, my + 6.0)
    d.label("TM1", "VB", mx - 4.0, my - 2.2)
    # VB's local MIM to VSS right of the base-emitter MIM, where the macro's VB strap lands;
    # bottom plate out west to a via stack and along Metal1 to the tie row
    vx, vy = mx + 16.3, -36.0
    d.place(pcell("cmim", w="%gu" % TAIL_CVB[0], l="%gu" % TAIL_CVB[1]), vx, vy)
    d.box("TM1", mx + 6.0, my - 3.2, vx + 3.0, my + 6.0)
    d.box("M5", vx - 4.4, my - 1.0, vx + 0.6, my + 2.0)
    d.via(vx - 2.9, my + 0.5, "M1", "M5", 2.0, 2.0)
    d.box("M1", xs[-1] - 1.0, qy - 7.0, vx - 1.9, qy - 6.4)
    d.box("M1", vx - 3.9, qy - 7.0, vx - 1.9, my + 1.5)
    # substrate ties: a row under the npn row
    tap(d, "ptap1", 0.5, qy - 7.0, xs[-1] - 1.0, 1.0)
    d.label("M1", "VSS", 1.0, qy - 6.5)
    # enable clamp PMOS: drains to CS, sources and well to VDD, gate ENR
    cl = mos(d, "pmos", TAIL_CLAMP["w"], TAIL_CLAMP["l"], TAIL_CLAMP["ng"], 30.0, -9.5)
    for xv in (cl["d"][0] + 0.4, cl["d"][2] - 0.4):
        d.via(xv, (cl["d"][1] + cl["d"][3]) / 2, "M2", "M3", 0.5, cl["d"][3] - cl["d"][1])
        d.box("M3", xv - 0.3, cl["d"][1], xv + 0.3, -1.0)
    tap(d, "ntap1", cl["x0"], -12.2, cl["x1"] - cl["x0"], 1.0)
    d.box("M1", cl["x0"], -11.4, cl["x0"] + 0.6, cl["s"][3])
    d.box("NWell", cl["x0"] - 0.9, -12.9, cl["x1"] + 0.9, -9.5 + 5.0 + 1.0)
    d.label("M1", "VDD", cl["x0"] + 0.3, -11.7)
    # enable restore inverters: EN -> ENB -> ENR (clamp gate)
    i1 = inverter(d, 6.0, -8.0, *INV_T1)
    i2 = inverter(d, i1["p"]["x1"] + 3.0, -8.0, *INV_T2)
    d.label("M1", "EN", i1["g"][0] + 0.1, (i1["g"][1] + i1["g"][3]) / 2)
    yg2 = i2["g"][1] + 0.145
    xg2 = i2["n"]["x1"] + 1.0
    d.via(xg2, yg2, "M1", "M2", 0.2, 0.29)
    xo1 = i1["out"][2] - 0.15
    d.box("M2", xo1 - 0.15, i1["out"][1], xo1 + 0.15, yg2 + 0.15)
    d.box("M2", xo1 - 0.15, yg2 - 0.15, xg2 + 0.15, yg2 + 0.15)
    xo2 = i2["out"][2] - 0.15
    ycl = (cl["g"][1] + cl["g"][3]) / 2
    d.via(cl["g"][0] + 0.3, ycl, "M1", "M2", 0.3, 0.29)
    d.box("M2", xo2 - 0.15, i2["out"][1], xo2 + 0.15, ycl + 0.15)
    d.box("M2", xo2 - 0.15, ycl - 0.15, cl["g"][0] + 0.45, ycl + 0.15)
    # VSS of the inverters along Metal2 to the tie row
    for inv in (i1, i2):
        d.via(inv["n"]["x0"] + 0.5, -9.9, "M1", "M2", 0.3, 0.6)
    d.box("M2", 1.2, -10.2, i2["n"]["x0"] + 0.8, -9.6)
    d.box("M2", 1.2, -24.8, 1.8, -9.6)
    d.via(1.5, -24.5, "M1", "M2", 0.3, 0.6)
    # VDD of the inverters along Metal2 to the clamp's tie
    d.via(cl["x0"] + 0.3, -10.8, "M1", "M2", 0.3, 0.6)
    d.box("M2", i1["p"]["x0"], -11.1, cl["x0"] + 0.6, -10.5)
    return d

# =====================================================================
# CORE
# =====================================================================
XC = 20.0                      # axis of the tank bus; the tail's CS bus lies under x 0..40
BUS_W, BUS_GAP = 8.0, 6.0      # TopMetal1 + TopMetal2 bus lines; the gap keeps TM2.bR (5 um)
XP0, XP1 = XC - BUS_GAP / 2 - BUS_W, XC - BUS_GAP / 2      # OUTP bus
XN0, XN1 = XC + BUS_GAP / 2, XC + BUS_GAP / 2 + BUS_W      # OUTN bus
CAP_L, CAP_R = 6.5, 33.5       # inner edges of the left (OUTP) and right (OUTN) MIM columns


def mim(d, side, x, y, net_top, w):
    """cap_cmim w x w at (x, y); its top plate (TopMetal1) joins the bus on its side when net_top."""
    d.place(pcell("cmim", w="%gu" % w, l="%gu" % w), x, y)
    if net_top == "OUTP":
        d.box("TM1", x + w - 3.0, y + 0.53, XP1, y + w - 0.53)
    elif net_top == "OUTN":
        d.box("TM1", XN0, y + 0.53, x + 3.0, y + w - 0.53)


def pair(d, y):
    """ABBA pair with end dummies: A = XM1 (drain OUTP, gate OUTN), B = XM2 (drain OUTN, gate OUTP)."""
    half = PAIR["w"] / 2
    ngh = PAIR["ng"] // 2
    unit = pcell("nmos", w="%gu" % half, l="%gu" % PAIR["l"], ng=ngh)
    wu = unit.dbbox().width()
    dum = pcell("nmos", w="10u", l="%gu" % PAIR["l"], ng=2)
    wd = dum.dbbox().width()
    gap = 0.8
    x = XC - (2 * wd + 4 * wu + 5 * gap) / 2
    x0 = x
    units = []
    for kind in ("D", "A", "B", "B", "A", "D"):
        if kind == "D":
            m = mos(d, "nmos", 10.0, PAIR["l"], 2, x, y, drn="bar")
            GEO.setdefault("pair_dummy", (m["xs"][0], m["g"][3]))
            # dummy: gate, drain and source on the tie row (PW)
            d.box("M1", m["xs"][0] - 0.08, m["s"][1], m["xs"][0] + 0.08, m["g"][3])
            d.box("M1", m["xs"][0] - 0.08, m["g"][1], m["g"][2], m["g"][3])
            d.box("M1", m["xs"][0] - 0.08, y - 2.4, m["xs"][-1] + 0.08, m["s"][3])
            x += wd + gap
        else:
            m = mos(d, "nmos", half, PAIR["l"], ngh, x, y)
            x += wu + gap
        units.append((kind, m))
    x1 = x - gap
    wf = units[1][1]["wf"]
    yn = (y + 0.4, y + 2.4)           # OUTN line, Metal4
    yp = (y + 2.6, y + 4.6)           # OUTP line, Metal3
    d.box("M4", x0, yn[0], x1, yn[1])
    d.box("M3", x0, yp[0], x1, yp[1])
    for kind, m in units:
        if kind == "D":
            continue
        ds = m["d"]
        gx = [m["x0"] + 0.6 + i * (m["x1"] - m["x0"] - 1.2) / 3 for i in range(4)]
        yg = (m["g"][1] + m["g"][3]) / 2
        for i in range(4):
            xv = ds[0] + 0.6 + i * (ds[2] - ds[0] - 1.2) / 3
            if kind == "A":
                GEO.setdefault("pair_dv_P", []).append(d.via(xv, sum(yp) / 2, "M2", "M3", 0.8, 1.6))
                d.via(gx[i], yg, "M1", "M4", 0.8, 0.29)
                d.box("M4", gx[i] - 0.4, yn[0], gx[i] + 0.4, yg + 0.2)
            else:
                GEO.setdefault("pair_dv_N", []).append(d.via(xv, sum(yn) / 2, "M2", "M4", 0.8, 1.6))
                d.via(gx[i], yg, "M1", "M3", 0.8, 0.29)
                d.box("M3", gx[i] - 0.4, yp[1] - 0.1, gx[i] + 0.4, yg + 0.2)
        # sources to the CS bus below
        for i in range(4):
            xv = m["s"][0] + 0.8 + i * (m["s"][2] - m["s"][0] - 1.6) / 3
            r = d.via(xv, (m["s"][1] + m["s"][3]) / 2, "M1", "M3", 1.0, 0.4)
            d.box("M3", xv - 0.5, 0.0, xv + 0.5, m["s"][3])
            GEO.setdefault("cs_core", []).append(r + RSH["M3"] * m["s"][3] / 1.0)
    # bus landings: OUTP on the Metal3 line, OUTN on the Metal4 line
    GEO["pair_P"] = (sum(yp) / 2, d.via((XP0 + XP1) / 2, sum(yp) / 2, "M3", "TM1", BUS_W - 1.0, 1.4))
    GEO["pair_N"] = (sum(yn) / 2, d.via((XN0 + XN1) / 2, sum(yn) / 2, "M4", "TM1", BUS_W - 1.0, 1.4))
    GEO["pair_row"] = (x0, x1, yp[1] - yp[0])
    return x0, x1, yn, yp


def pwell(d, yv):
    """isolbox around the pair (NWell ring on VDD) and XRPW from its p-well PW to VSS, turned
    on its side left of the ring, over an n-well joined to the ring; returns the VSS pad's x and
    the ring's right contact line."""
    hole = pya.Region()
    for name in ("Activ", "GatPoly", "pSD"):
        hole += pya.Region(d.cell.begin_shapes_rec(li(name)))
    hb = hole.bbox().to_dtype(ly.dbu)
    hx0, hy0 = snap(hb.left - PW_GAP), snap(hb.bottom - PW_GAP)
    hx1, hy1 = snap(hb.right + PW_GAP), snap(hb.top + PW_GAP)
    ww = ISO_RING
    bl, bw = hx1 - hx0 + 2 * ww, hy1 - hy0 + 2 * ww      # outer size: the model's l and w
    c = pcell("isolbox", l="%gu" % bl, w="%gu" % bw, cont_ring="O")
    d.place(c, hx0, hy0)
    GEO["isolbox"] = (bl, bw, (hy0 + hy1) / 2)
    # XRPW: pads on its right side, VSS below, PW above
    c = pcell("rppd", w="%gu" % PW_R["w"], l="%gu" % PW_R["l"], b=PW_R["b"])
    ends = sorted((p.bbox().center() for p in pya.Region(c.begin_shapes_rec(li("M1"))).each()),
                  key=lambda e: e.x)
    pads = [e.x * ly.dbu for e in ends]
    pady = ends[0].y * ly.dbu                          # the first pad's metal centre
    bb = c.dbbox()
    X = PW_X + bb.bottom                               # rotated: local y becomes -x
    Y = yv - pads[0]
    d.place(c, X, Y, rot=90)
    xp = X - pady
    ylo, yhi = Y + pads[0], Y + pads[-1]
    d.box("NWell", X - bb.top - 1.5, Y + bb.left - 1.5, PW_X + 1.5, Y + bb.right + 1.5)
    # joined to the ring by a strip under 3 um, which the kit's deck gives no nBuLay (NBL.b)
    d.box("NWell", PW_X + 1.0, hy0 - ww, hx0 - ww + 0.5, hy0 - ww + 2.0)
    d.label("M1", "VSS", xp, ylo)
    d.via(xp, ylo, "M1", "M2", 0.2, 0.6)
    # PW: upper pad down and across to the left dummy's strip, which sits on the tie row
    xd, yg = GEO["pair_dummy"]
    ypw = hy1 - 0.3
    d.via(xp, yhi, "M1", "M2", 0.2, 0.6)
    d.box("M2", xp - 0.15, ypw - 0.15, xp + 0.15, yhi)
    d.box("M2", xp - 0.15, ypw - 0.15, xd + 0.15, ypw + 0.15)
    d.box("M1", xd - 0.08, yg - 0.1, xd + 0.08, ypw + 0.15)
    d.via(xd, ypw, "M1", "M2", 0.2, 0.29)
    d.label("M1", "PW", xp, yhi)
    return xp - 0.3, hx1 + 0.54


def bank_bit(d, b, y0, xr):
    """One bank bit: MIMs, switch, bias resistors and restore inverters; returns its rails."""
    cb = b["cb"]
    GEO.setdefault("bank", []).append((b, y0 + cb / 2))
    mim(d, "L", CAP_L - cb, y0, "OUTP", cb)
    mim(d, "R", CAP_R, y0, "OUTN", cb)
    sw = pcell("nmos", w="%gu" % b["w"], l="0.13u", ng=b["ng"])
    ys = y0 + 3.0
    m = mos(d, "nmos", b["w"], 0.13, b["ng"], XC - sw.dbbox().width() / 2, ys)
    tap(d, "ptap1", m["x0"], ys - 3.2, m["x1"] - m["x0"], 1.0)
    # A: left bottom plate to the switch's outer strips
    ya = (m["s"][1] + m["s"][3]) / 2
    d.box("M5", CAP_L - 1.0, ya - 0.7, CAP_L + 2.6, ya + 0.7)
    d.via(CAP_L + 1.9, ya, "M1", "M5", 1.0, 0.4)
    d.box("M1", CAP_L + 1.3, m["s"][1], m["s"][2], m["s"][3])
    d.via(m["s"][2] - 0.6, ya, "M1", "M3", 1.0, 0.4)
    # C: right bottom plate to the switch's inner strips
    yc = y0 + 5.5
    d.box("M5", CAP_R - 2.6, yc - 0.7, CAP_R + 1.0, yc + 0.7)
    d.via(CAP_R - 1.9, yc, "M2", "M5", 1.0, 0.6)
    d.box("M2", m["d"][2] - 0.3, yc - 0.3, xr + 22.5, yc + 0.3)
    # G: gate bar to Metal4
    yg = y0 + 8.35
    gy = (m["g"][1] + m["g"][3]) / 2
    d.via(m["g"][2] - 0.6, gy, "M1", "M4", 1.0, 0.29)
    d.box("M4", m["g"][2] - 1.0, yg - 0.3, m["g"][2] - 0.2, gy + 0.2)
    # bias resistors, all mid-point pads on the left
    ra = res(d, BANK_RS, xr, y0 + 22.0)
    rc = res(d, BANK_RS, xr, y0 + 17.5)
    rd = res(d, BANK_RD, xr, y0 + 13.0)
    re_ = res(d, BANK_RD, xr, y0 + 8.5)
    d.box("M1", ra[0][0] - 0.15, re_[0][1] - 0.15, ra[0][0] + 0.15, ra[0][1] + 0.15)
    # A to Ra
    d.box("M3", m["s"][2] - 1.1, ya - 0.3, ra[1][0] + 0.3, ya + 0.3)
    d.box("M3", ra[1][0] - 0.3, ya - 0.3, ra[1][0] + 0.3, ra[1][1])
    d.via(ra[1][0], ra[1][1], "M1", "M3", 0.3, 0.29)
    # C to Rc
    d.box("M2", xr + 21.9, yc - 0.3, xr + 22.5, rc[1][1] + 0.3)
    d.box("M2", rc[1][0] - 0.15, rc[1][1] - 0.15, xr + 22.5, rc[1][1] + 0.15)
    d.via(rc[1][0], rc[1][1], "M1", "M2", 0.3, 0.29)
    # Re to a tie
    tap(d, "ptap1", re_[1][0] + 0.8, re_[1][1] - 0.5, 1.0, 1.0)
    d.box("M1", re_[1][0] - 0.2, re_[1][1] - 0.15, re_[1][0] + 1.3, re_[1][1] + 0.15)
    # restore inverters: B -> P -> R -> G
    xi = xr + 46.0
    yi = y0 + 15.0
    i1 = inverter(d, xi, yi, *INV_S)
    i2 = inverter(d, i1["p"]["x1"] + 3.0, yi, *INV_S)
    i3 = inverter(d, i2["p"]["x1"] + 3.0, yi, *INV_D)
    d.label("M1", "B%d" % b["bit"], i1["g"][0] + 0.1, (i1["g"][1] + i1["g"][3]) / 2)
    for a, z in ((i1, i2), (i2, i3)):
        chain(d, a, z)
    # R: second inverter's output to Rd
    xo = i2["out"][0] + 0.15
    yo = (i2["out"][1] + i2["out"][3]) / 2
    d.via(xo, yo, "M2", "M3", 0.3, 0.29)
    d.box("M3", xo - 0.15, rd[1][1] - 0.15, xo + 0.15, yo)
    d.box("M3", rd[1][0] - 0.15, rd[1][1] - 0.15, xo + 0.15, rd[1][1] + 0.15)
    d.via(rd[1][0], rd[1][1], "M1", "M3", 0.3, 0.29)
    # G: driver output down to the Metal4 line and across to the switch gate
    xo = i3["out"][2] - 0.15
    d.via(xo, (i3["out"][1] + i3["out"][3]) / 2, "M2", "M4", 0.3, 0.29)
    d.box("M4", xo - 0.3, yg - 0.3, xo + 0.3, i3["out"][3])
    d.box("M4", m["g"][2] - 1.0, yg - 0.3, xo + 0.3, yg + 0.3)
    # rails of the inverters
    xe = i3["p"]["x1"] + 1.5
    for inv in (i1, i2, i3):
        d.via(inv["n"]["x0"] + 0.5, yi - 1.9, "M1", "M2", 0.3, 0.6)
    d.box("M2", re_[1][0] + 1.0, yi - 2.2, xe, yi - 1.6)          # VSS, down to Re
    d.box("M2", re_[1][0] + 1.0, re_[1][1] - 0.3, re_[1][0] + 1.6, yi - 1.6)
    d.via(re_[1][0] + 1.3, re_[1][1], "M1", "M2", 0.3, 0.29)
    d.box("M2", i1["p"]["x0"], yi - 3.1, xe + 5.0, yi - 2.5)     # VDD
    return xe, yi - 1.9, yi - 2.8


def varactor(d, yv):
    """Both sides' segments (Cc on the bus, PMOS beside it, R_i and R_b over a VDD n-well
    further out) and the tap ladder between the Cc columns; returns the extents and VDD ties."""
    nseg = len(VARACTOR)
    cc = max(sg["cc"] for sg in VARACTOR)
    pitch = cc + 4.0
    yc = [yv + 10.0 + k * pitch for k in range(nseg)]
    yr0 = yv + 10.0                                   # pads of every resistor
    tapnet = sorted({sg["tap"] for sg in VARACTOR}, key=LADDER.index)
    ytap = {n: yr0 - 5.0 - i * 0.9 for i, n in enumerate(tapnet)}
    yvt = yr0 - 5.0 - len(tapnet) * 0.9 - 1.5
    stubs = {n: [] for n in tapnet}
    out = dict(taps=[], vt=[])
    for side in ("P", "N"):
        sgn = -1 if side == "P" else 1
        # Cc column on the bus, bottom plate landed with TopVia1
        for k, sg in enumerate(VARACTOR):
            c = sg["cc"]
            mx = CAP_L - c if side == "P" else CAP_R
            d.place(pcell("cmim", w="%gu" % c, l="%gu" % c), mx, yc[k])
            if side == "P":
                d.box("M5", CAP_L - 1.0, yc[k] + 2.0, XP1 - 0.4, yc[k] + c - 2.0)
                r = d.via((XP0 + XP1) / 2 - 0.2, yc[k] + c / 2, "M5", "TM1", BUS_W - 1.4, c - 6.0)
            else:
                d.box("M5", XN0 + 0.4, yc[k] + 2.0, CAP_R + 1.0, yc[k] + c - 2.0)
                r = d.via((XN0 + XN1) / 2 + 0.2, yc[k] + c / 2, "M5", "TM1", BUS_W - 1.4, c - 6.0)
            GEO.setdefault("var", []).append((side, sg, yc[k] + c / 2, r))
        # PMOS column: source, drain and well on VTUNE; gate up to the Cc top plate
        xin = CAP_L - cc - 4.5 if side == "P" else CAP_R + cc + 4.5
        gates = []
        for k, sg in enumerate(VARACTOR):
            pm = pcell("pmos", w="%gu" % sg["w"], l="%gu" % sg["l"], ng=sg["ng"])
            px = xin - pm.dbbox().right if side == "P" else xin - pm.dbbox().left
            py = yc[k] + 3.0
            m = mos(d, "pmos", sg["w"], sg["l"], sg["ng"], px, py, drn="bar")
            tap(d, "ntap1", m["x0"], py - 2.6, m["x1"] - m["x0"], 1.0)
            d.box("M1", m["x0"], py - 1.8, m["x0"] + 1.0, m["s"][3])
            d.box("NWell", m["x0"] - 1.0, py - 3.4, m["x1"] + 1.0, py + m["wf"] + 1.0)   # one well each: less VTUNE-VSS
            GEO.setdefault("nw_vtune", []).append((m["x1"] - m["x0"] + 2.0, m["wf"] + 4.4))
            gy = (m["g"][1] + m["g"][3]) / 2
            for i in range(5):
                d.via(m["g"][0] + 1.5 + i * (m["g"][2] - m["g"][0] - 3.0) / 4, gy, "M1", "TM1", 2.0, 0.29)
            mx = CAP_L - sg["cc"] if side == "P" else CAP_R
            if side == "P":
                d.box("TM1", m["g"][0] + 0.4, gy - 1.0, mx + 3.0, gy + 1.0)
            else:
                d.box("TM1", mx + sg["cc"] - 3.0, gy - 1.0, m["g"][2] - 0.4, gy + 1.0)
            gates.append((m, gy))
        m0, mt = gates[0][0], gates[-1][0]
        xv = m0["x1"] - 0.1 if side == "P" else m0["x0"] - 0.5
        d.box("M1", xv, m0["s"][1] - 2.0, xv + 0.6, mt["s"][3])          # VTUNE along the column
        d.via(xv + 0.3, m0["s"][1] - 1.4, "M1", "M2", 0.3, 0.6)
        d.box("M2", xv + 0.15, yvt - 0.3, xv + 0.45, m0["s"][1] - 1.2)
        out["vt"].append(xv + 0.3)
        # resistors: R_i then R_b per segment, outward from the PMOS column
        xedge = (m0["x0"] - 6.5) if side == "P" else (m0["x1"] + 6.5)
        blk = [xedge, xedge]
        rtop = yr0
        gx = [xedge - sgn * (2.0 + k * 0.9) for k in range(nseg)]   # gate columns, Metal3
        x = xedge
        for k, sg in enumerate(VARACTOR):
            if side == "P":
                ri_x = x - 1.38
                rb_x = ri_x - 1.0 - 0.2 - 51.7
                li_, ri_pad, bbi = rppd(d, VAR_RI, ri_x, yr0)
                lb, rb_pad, bbb = rppd(d, VAR_RB, rb_x, yr0)
                d.box("M1", rb_pad[0] - 0.23, yr0 - 0.5, li_[0] + 0.23, yr0 - 0.2)   # X: R_b to R_i
                gpad, tpad = ri_pad, lb
                x = bbb[0] - 1.5
                blk[0] = bbb[0]
            else:
                ri_x = x + 0.2
                li_, ri_pad, bbi = rppd(d, VAR_RI, ri_x, yr0)
                rb_x = bbi[1] + 1.0 + 0.2
                lb, rb_pad, bbb = rppd(d, VAR_RB, rb_x, yr0)
                d.box("M1", ri_pad[0] - 0.23, yr0 - 0.5, lb[0] + 0.23, yr0 - 0.2)
                gpad, tpad = li_, rb_pad
                x = bbb[1] + 1.5
                blk[1] = bbb[1]
            rtop = max(rtop, bbb[2], bbi[2])
            # gate: stub down, channel across, column up, across to the gate bar
            m, gy = gates[k]
            yc_k = yr0 - 1.6 - k * 0.9
            d.via(gpad[0], gpad[1], "M1", "M3", 0.2, 0.6)
            d.box("M3", gpad[0] - 0.15, yc_k - 0.15, gpad[0] + 0.15, gpad[1])
            d.via(gpad[0], yc_k, "M2", "M3", 0.2, 0.29)
            d.via(gx[k], yc_k, "M2", "M3", 0.2, 0.29)
            d.box("M2", min(gpad[0], gx[k]) - 0.15, yc_k - 0.15, max(gpad[0], gx[k]) + 0.15, yc_k + 0.15)
            d.box("M3", gx[k] - 0.15, yc_k - 0.15, gx[k] + 0.15, gy + 0.15)
            d.via(gx[k], gy, "M2", "M3", 0.2, 0.29)
            xg = m["g"][0] + 1.5 if side == "P" else m["g"][2] - 1.5
            d.box("M2", min(gx[k], xg) - 0.15, gy - 0.15, max(gx[k], xg) + 0.15, gy + 0.15)
            # tap end down to its Metal4 line
            d.via(tpad[0], tpad[1], "M1", "M3", 0.2, 0.6)
            d.box("M3", tpad[0] - 0.15, ytap[sg["tap"]] - 0.15, tpad[0] + 0.15, tpad[1])
            d.via(tpad[0], ytap[sg["tap"]], "M3", "M4", 0.2, 0.29)
            stubs[sg["tap"]].append(tpad[0])
        # VDD n-well under the side's resistors, tied at the top
        d.box("NWell", blk[0] - 1.5, yr0 - 2.2, blk[1] + 1.5, rtop + 3.2)
        tap(d, "ntap1", blk[0] + 1.0, rtop + 1.0, blk[1] - blk[0] - 2.0, 1.0)
        out["taps"].append(((blk[0] + blk[1]) / 2, rtop + 1.5))
        out["x1" if side == "N" else "x0"] = blk[1] + 1.5 if side == "N" else blk[0] - 1.5
        out["top"] = max(out.get("top", 0.0), rtop + 3.2, yc[-1] + cc + 1.0)
    # tap ladder between the Cc columns, over its own VDD n-well
    n = len(LADDER) - 1
    wl = 4.3
    x = XC - (n * wl + (n - 1) * 1.0) / 2 + 0.2
    ends = []
    for i in range(n):
        ends.append(rppd(d, VAR_RL, x, yr0))
        x += wl + 1.0
    for i in range(n - 1):                           # inner nodes: right pad to next left pad
        d.box("M1", ends[i][1][0] - 0.23, yr0 - 0.5, ends[i + 1][0][0] + 0.23, yr0 - 0.2)
    for i, node in enumerate(LADDER):
        if node in stubs:
            px = ends[0][0][0] if i == 0 else (ends[i - 1][1][0] + ends[i][0][0]) / 2
            py = yr0 - 0.35
            d.via(px, py, "M1", "M3", 0.2, 0.29)
            d.box("M3", px - 0.15, ytap[node] - 0.15, px + 0.15, py)
            d.via(px, ytap[node], "M3", "M4", 0.2, 0.29)
            stubs[node].append(px)
            if node == "VVAR":
                d.label("M1", "VVAR", px, py)
    ltop = max(e[2][2] for e in ends)
    vx = ends[-1][1][0]                              # ladder top end on VDD, up to the well tie
    d.via(vx, ends[-1][1][1], "M1", "M3", 0.2, 0.6)
    d.box("M3", vx - 0.15, ends[-1][1][1], vx + 0.15, ltop + 1.5)
    lx0, lx1 = ends[0][2][0], ends[-1][2][1]
    d.box("NWell", lx0 - 1.5, yr0 - 2.2, lx1 + 1.5, ltop + 3.2)
    tap(d, "ntap1", lx0, ltop + 1.0, lx1 - lx0, 1.0)
    d.via(vx, ltop + 1.5, "M1", "M3", 0.2, 0.6)
    out["taps"].append((vx, ltop + 1.5))
    for node, xs_ in stubs.items():
        d.box("M4", min(xs_) - 0.15, ytap[node] - 0.15, max(xs_) + 0.15, ytap[node] + 0.15)
    # VTUNE across under the varactors
    d.box("M2", out["vt"][0] - 0.15, yvt - 0.3, out["vt"][1] + 0.15, yvt + 0.3)
    d.label("M1", "VTUNE", out["vt"][0], yc[0] + 2.0)
    return out


def draw_core():
    d = Drawing("core")
    # CS bus at the bottom edge, over the tail's
    yp = 5.2
    x0, x1, yn, ypl = pair(d, yp)
    d.box("M3", x0, 0.0, x1, 2.0)
    d.label("M3", "CS", XC, 1.0)
    # tie row under the pair, on its isolated p-well PW
    tap(d, "ptap1", x0, yp - 2.6, x1 - x0, 1.0)
    xvss, xring = pwell(d, yp - 2.1)
    # BANK
    xr = 58.0
    rails = []
    y0 = 14.0
    for b in BANK_BITS:
        rails.append(bank_bit(d, b, y0, xr))
        y0 += max(b["cb"], 22.0) + 4.0
    # fixed capacitor: top plate OUTP, bottom plate across to the OUTN bus
    cf = BANK_FIXED
    mim(d, "L", CAP_L - cf, y0, "OUTP", cf)
    d.box("M5", CAP_L - 1.0, y0 + 1.0, XN1 - 0.4, y0 + 11.0)     # 10 um wide: 0.2 ohm
    r = d.via((XN0 + XN1) / 2 + 0.2, y0 + 6.0, "M5", "TM1", BUS_W - 1.4, 9.6)
    GEO["cf"] = (y0 + cf / 2, y0 + 6.0, r + RSH["M5"] * (XN0 - CAP_L) / 10.0)
    yv = y0 + cf + 6.0
    # VARACTOR
    var = varactor(d, yv)
    ytop = var["top"] + 4.0
    GEO["ytop"] = ytop
    # tank bus
    d.box("TM1", XP0, ypl[0], XP1, ytop)
    d.box("TM1", XN0, yn[0], XN1, ytop)
    # TopMetal2 over both lines, TopVia2 every 12 um
    ybot = max(ypl[1], yn[1]) + 2.0
    d.box("TM2", XP0, ybot, XP1, ytop)
    d.box("TM2", XN0, ybot, XN1, ytop)
    yb = ybot + 6.0
    while yb < ytop - 6.0:
        GEO.setdefault("tv2", []).append(d.via((XP0 + XP1) / 2, yb, "TM1", "TM2", BUS_W - 1.0, 10.0))
        d.via((XN0 + XN1) / 2, yb, "TM1", "TM2", BUS_W - 1.0, 10.0)
        yb += 12.0
    d.label("TM1", "OUTP", (XP0 + XP1) / 2, ytop - 1.0)
    d.label("TM1", "OUTN", (XN0 + XN1) / 2, ytop - 1.0)
    # VSS and VDD trunks on Metal3 at the right, VDD over the top to both R_b wells
    xs_ = max(max(r[0] for r in rails) + 1.0, var["x1"] + 2.0)
    xd_ = xs_ + 3.0
    for xe, yvs, yvd in rails:
        d.via(xs_, yvs, "M2", "M3", 0.6, 0.6)
        d.box("M2", xe - 0.5, yvs - 0.3, xs_ + 0.3, yvs + 0.3)
        d.box("M2", xe - 0.5, yvd - 0.3, xd_ + 0.3, yvd + 0.3)
        d.via(xd_, yvd, "M2", "M3", 0.6, 0.6)
    d.box("M3", xs_ - 0.3, yp - 2.4, xs_ + 0.3, rails[-1][1] + 0.3)
    d.box("M2", xvss, yp - 2.4, xs_ + 0.3, yp - 1.8)          # over the tie row, not to it
    d.via(xs_, yp - 2.1, "M2", "M3", 0.6, 0.6)
    # isolbox ring to the VDD trunk
    yr = GEO["isolbox"][2]
    d.via(xring, yr, "M1", "M2", 0.2, 0.6)
    d.box("M2", xring - 0.15, yr - 0.3, xd_ + 0.3, yr + 0.3)
    d.via(xd_, yr, "M2", "M3", 0.6, 0.6)
    d.box("M3", xd_ - 0.3, yr - 0.3, xd_ + 0.3, ytop - 1.0)
    d.box("M3", var["taps"][0][0] - 0.3, ytop - 1.6, xd_ + 0.3, ytop - 1.0)
    for tx, ty in var["taps"]:
        d.via(tx, ty, "M1", "M3", 2.0, 0.6)
        d.box("M3", tx - 0.3, ty, tx + 0.3, ytop - 1.0)
    d.label("M1", "VDD", var["taps"][1][0], var["taps"][1][1])
    return d


# =====================================================================
# PARASITICS FOR THE TOP NETLIST
# =====================================================================
C_VAR = 3.935e-15              # F per um of varactor width, mid tuning (10 um device: 61 / 17.7 fF)
C_PAIR = 1.5e-15               # F per um of pair width, gate and drain (estimate)


def side_groups(side):
    """(name, distance from the coil's port along the bus, branch ohm, share of the tank current)."""
    top = GEO["ytop"]
    g = []
    y, r = GEO["pair_" + side]
    x0, x1, lw = GEO["pair_row"]
    dv = GEO["pair_dv_" + side]
    row = RSH["M3" if side == "P" else "M4"] * (x1 - x0) / 2 / lw / 3 / 2   # centre-fed, uniform load
    g.append(("pair", top - y, r + row + 1 / sum(1 / v for v in dv), C_PAIR * PAIR["w"]))
    for sd, seg, y, r in GEO["var"]:
        if sd == side:
            cc, cv = cmim(seg["cc"]), C_VAR * seg["w"]
            g.append(("varactor", top - y, r, cc * cv / (cc + cv)))
    for b, y in GEO["bank"]:
        g.append(("bank bit %d" % b["bit"], top - y, 0.0, cmim(b["cb"])))
    yp, yn, r = GEO["cf"]
    g.append(("fixed cap", top - (yp if side == "P" else yn), 0.0 if side == "P" else r,
              2 * cmim(BANK_FIXED)))
    return sorted(g, key=lambda v: v[1])


def write_parasitics(path):
    top = GEO["ytop"]
    lbus = top - min(GEO["pair_P"][0], GEO["pair_N"][0])
    pitch = BUS_W + BUS_GAP
    ls, lm = l_self(lbus, BUS_W, BUS_T), m_par(lbus, pitch)
    lpu = (ls - lm) / lbus                  # H/um, each line, differential current
    rpu = 1 / (1 / RSH["TM1"] + 1 / RSH["TM2"]) / BUS_W      # ohm/um, the two metals in parallel
    out = ["* generated by layout/core.py from the drawn core and tail; do not edit",
           "* Tank bus: TopMetal1 under TopMetal2, %.0f um lines %.0f um apart, %.0f um from the coil's ports to the pair."
           % (BUS_W, BUS_GAP, lbus),
           "* Bar partial inductance %.1f pH, mutual %.1f pH: %.1f pH a line for differential current."
           % (ls * 1e12, lm * 1e12, (ls - lm) * 1e12),
           "* Each side lumps the bus and branch R and L that dissipate and store what the ladder does,",
           "* with each group's share of the tank current from its capacitance (schematic sizes).",
           "* Path resistance from the coil's port, ohm:"]
    vals = {}
    for side in ("P", "N"):
        g = side_groups(side)
        itot = sum(v[3] for v in g)
        rl, ll, prev = 0.0, 0.0, 0.0
        for k, v in enumerate(g):
            iseg = sum(u[3] for u in g[k:]) / itot
            rl += iseg ** 2 * rpu * (v[1] - prev)
            ll += iseg ** 2 * lpu * (v[1] - prev)
            rl += (v[3] / itot) ** 2 * v[2]
            prev = v[1]
        vals[side] = (rl, ll)
        out.append("*   OUT%s: " % side + ", ".join("%s %.3f" % (v[0], rpu * v[1] + v[2]) for v in g))
    rcs = 1 / sum(1 / v for v in GEO["cs_core"]) + 1 / sum(1 / v for v in GEO["cs_tail"])
    re_ = GEO["e_tail"]
    nw = GEO["nw_vtune"]
    area = sum(w * h for w, h in nw)
    perim = sum(2 * (w + h) for w, h in nw)
    cnw = NW_CJ * area + NW_CJSW * perim
    out += ["* CS: the pair's source straps and the npn's collector straps with their vias.",
            "* E: the npn's emitter strip to the base-emitter MIM's bottom plate (EI, inside R_x and C_x);",
            "* drawn it lies between the emitter and the MIM, here between port E and the emitter coil.",
            "* Estimate: the varactor n-wells (VTUNE) to the substrate, %.0f um2 and %.0f um of edge at"
            % (area, perim),
            "* zero bias (the extraction holds no n-well junction).",
            ".subckt core_wires OUTP_C OUTN_C OUTP OUTN CS CS_T E E_L VTUNE PW VDD VSS",
            "RBP OUTP_C nbp %.4f" % vals["P"][0],
            "LBP nbp OUTP %.2fp" % (vals["P"][1] * 1e12),
            "RBN OUTN_C nbn %.4f" % vals["N"][0],
            "LBN nbn OUTN %.2fp" % (vals["N"][1] * 1e12),
            "RCS CS CS_T %.4f" % rcs,
            "RE E E_L %.4f" % re_,
            "CNW VTUNE VSS %.1ff" % (cnw * 1e15),
            "* The pair's isolbox as drawn (outer size, ring %.2f um): PW to the NWell ring to the substrate." % ISO_RING,
            "XISO PW VDD VSS isolbox l=%.2fu w=%.2fu" % GEO["isolbox"][:2],
            ".ends core_wires", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(out))


if __name__ == "__main__":
    tail = draw_tail()
    write(tail, "build/gds/tail.gds")
    core = draw_core()
    write(core, "build/gds/core.gds")
    write_parasitics("build/gds/core_parasitics.spice")
