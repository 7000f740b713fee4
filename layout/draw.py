import math
import os

import pya

# ---- LAYERS
L = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), M1=(8, 0), M2=(10, 0), pSD=(14, 0),
         Via1=(19, 0), Via2=(29, 0), M3=(30, 0), NWell=(31, 0), MIM=(36, 0), Via3=(49, 0),
         M4=(50, 0), Via4=(66, 0), M5=(67, 0), TV1=(125, 0), TM1=(126, 0), TV2=(133, 0), TM2=(134, 0),
         TGO=(44, 0))
TEXT = dict(M1=(8, 25), M2=(10, 25), M3=(30, 25), M4=(50, 25), M5=(67, 25), TM1=(126, 25),
            TM2=(134, 25))
KIT = dict(M1="Metal1", M2="Metal2", M3="Metal3", M4="Metal4", M5="Metal5", TM1="TopMetal1",
           TM2="TopMetal2", GatPoly="GatPoly")
ORDER = ["GatPoly", "M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]

# ---- SHEET AND VIA RESISTANCE, TYPICAL (the kit's Magic extraction rules)
RSH = dict(M1=0.110, M2=0.088, M3=0.088, M4=0.088, M5=0.088, TM1=0.018, TM2=0.011)
RVIA = dict(GatPoly=15.0, M1=9.0, M2=9.0, M3=9.0, M4=9.0, M5=2.2, TM1=1.1)  # ohm, one cut above

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
_pcells = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _pcells:
        c = ly.create_cell(name, "SG13_dev", {k: v for k, v in p.items()})
        if c is None:
            raise RuntimeError("PCell %s %s came back None" % (name, p))   # sys.exit leaves rc 0
        _pcells[key] = c
    return _pcells[key]


def snap(v):
    return round(v / 0.005) * 0.005


def li(name):
    return ly.layer(*L[name])


class Drawing:
    def __init__(self, name):
        self.cell = ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(li(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, c, x, y, rot=0, mirror=False):
        t = pya.DCplxTrans(1.0, rot, mirror, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(c.cell_index(), t))
        return t

    def label(self, layer, text, x, y):
        self.cell.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def hline(self, layer, x0, x1, y, w=0.3):
        """Horizontal wire of width w along y."""
        self.box(layer, x0, y - w / 2, x1, y + w / 2)

    def vline(self, layer, x, y0, y1, w=0.3):
        """Vertical wire of width w along x."""
        self.box(layer, x - w / 2, y0, x + w / 2, y1)

    def join(self, x, y, a, b, w=0.2, h=0.29):
        """Via stack between layers a and b at (x, y), in either order; none if they are one."""
        if a != b:
            lo, hi = sorted((a, b), key=ORDER.index)
            self.via(x, y, lo, hi, w, h)

    def via(self, x, y, b, t, w=0.6, h=0.6):
        """Via stack from layer b to t, as many cuts as fit in w x h, centred on (x, y)."""
        nx = max(1, int((w - 0.29) / 0.41) + 1)
        ny = max(1, int((h - 0.29) / 0.41) + 1)
        if b == "GatPoly":
            nx = max(1, int((w - 0.30) / 0.34) + 1)
            ny = max(1, int((h - 0.30) / 0.34) + 1)
        t1x = max(1, int((w - 1.26) / 0.84) + 1)
        t1y = max(1, int((h - 1.26) / 0.84) + 1)
        t2x = max(1, int((w - 1.9) / 1.96) + 1)
        t2y = max(1, int((h - 1.9) / 1.96) + 1)
        c = pcell("via_stack", b_layer=KIT[b], t_layer=KIT[t], vn_columns=nx, vn_rows=ny,
                  vt1_columns=t1x, vt1_rows=t1y, vt2_columns=t2x, vt2_rows=t2y)
        self.place(c, x, y)
        cuts = {"GatPoly": nx * ny, "M1": nx * ny, "M2": nx * ny, "M3": nx * ny, "M4": nx * ny,
                "M5": t1x * t1y, "TM1": t2x * t2y}
        ohm = sum(RVIA[m] / cuts[m] for m in ORDER[ORDER.index(b):ORDER.index(t)])
        i0, i1 = ORDER.index(b), ORDER.index(t)
        pw, ph = nx * 0.41 - 0.12, ny * 0.41 - 0.12
        if pw * ph < 0.15:
            if w >= h:
                pw = 0.15 / ph
            else:
                ph = 0.15 / pw
        for m in ORDER[max(i0 + 1, 2):min(i1, 5)]:       # Metal2 to Metal4 pads: M2.d area
            self.box(m, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)
        return ohm


def fingers(c):
    """Centres of a MOS PCell's M1 strips and its poly fingers, and the finger height."""
    m1 = pya.Region(c.begin_shapes_rec(li("M1"))).merged()
    gp = pya.Region(c.begin_shapes_rec(li("GatPoly"))).merged()
    xs = sorted(p.bbox().center().x * ly.dbu for p in m1.each())
    gs = sorted((p.bbox().left * ly.dbu, p.bbox().right * ly.dbu) for p in gp.each())
    act = pya.Region(c.begin_shapes_rec(li("Activ"))).bbox()
    return xs, gs, act.height() * ly.dbu


def mos(d, kind, w, l, ng, x, y, drn="m2"):
    """A MOS PCell at (x, y) with its straps.

    Sources (even strips) join an M1 bar below the active; drains (odd strips) go up to an M2
    bar over the active through Via1 stacks (drn="m2") or, with drn="bar", join the source
    bar (a varactor); the gate fingers join a poly bar above, contacted to an M1 bar.
    Returns the boxes of the source bar, drain bar and gate bar.
    """
    c = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    d.place(c, x, y)
    xs, gs, wf = fingers(c)
    xs = [x + v for v in xs]
    gs = [(x + a, x + b) for a, b in gs]
    out = {}
    x0, x1 = xs[0] - 0.08, xs[-1] + 0.08
    # source bar
    srcs = xs[0::2] if drn != "bar" else xs
    for s in srcs:
        d.box("M1", s - 0.08, y - 0.9, s + 0.08, y + 0.2)
    d.box("M1", x0, y - 0.95, x1, y - 0.55)
    out["s"] = (x0, y - 0.95, x1, y - 0.55)
    # drain bar
    if drn == "m2" and len(xs) > 1:
        nrow = max(1, int((wf - 0.6 - 0.29) / 0.41) + 1)
        for s in xs[1::2]:
            d.via(s, y + wf / 2, "M1", "M2", 0.2, wf - 0.6)
        hb = 0.41 * (nrow - 1) + 0.29
        dx = xs[1::2]
        out["d"] = (dx[0] - 0.15, y + wf / 2 - hb / 2, dx[-1] + 0.15, y + wf / 2 + hb / 2)
        d.box("M2", *out["d"])
    # gate bar
    g0, g1 = gs[0][0], gs[-1][1]
    if g1 - g0 < 0.32:                         # one short finger: a poly head for the contact
        gc = (g0 + g1) / 2
        g0, g1 = gc - 0.16, gc + 0.16
    yt = y + wf + 0.18
    d.box("GatPoly", g0, yt - 0.05, g1, yt + 0.38)
    ncont = max(1, int((g1 - g0 - 0.30) / 0.34) + 1)
    pitch = (g1 - g0 - 0.30) / max(1, ncont - 1) if ncont > 1 else 0
    for i in range(ncont):
        cx = g0 + 0.15 + i * pitch if ncont > 1 else (g0 + g1) / 2
        d.box("Cont", cx - 0.08, yt + 0.06, cx + 0.08, yt + 0.22)
    d.box("M1", g0 + 0.02, yt + 0.02, g1 - 0.02, yt + 0.31)
    out["g"] = (g0 + 0.02, yt + 0.02, g1 - 0.02, yt + 0.31)
    out["xs"] = xs
    out["wf"] = wf
    out["x0"], out["x1"] = min(x0, g0), max(x1, g1)
    return out


def write(d, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.select_cell(d.cell.cell_index())
    ly.write(path, opt)


def tap(d, kind, x, y, w, h):
    """ptap1 or ntap1 of w x h (um) with its lower left corner at (x, y)."""
    d.place(pcell(kind, w="%gu" % w, l="%gu" % h), x, y)


def inverter(d, x, y, n, p):
    """nmos at x, pmos 3 um to its right, gates joined above; returns gate, output and rails."""
    mn = mos(d, "nmos", n[0], 0.13, n[1], x, y)
    xp = mn["x1"] + 2.2
    mp = mos(d, "pmos", p[0], 0.13, p[1], xp, y)
    d.box("M1", mn["g"][0], mp["g"][1], mp["g"][2], mp["g"][3])
    d.box("M1", mn["g"][0], mn["g"][1], mn["g"][2], mp["g"][3])
    d.box("M2", mn["d"][0], mn["d"][1], mp["d"][2], mn["d"][1] + 0.29)
    wf = max(mn["wf"], mp["wf"])
    d.box("NWell", xp - 0.9, y - 3.6, mp["x1"] + 0.9, y + wf + 0.9)
    tap(d, "ptap1", mn["x0"], y - 2.4, 1.0, 1.0)
    d.box("M1", mn["x0"] + 0.1, y - 1.6, mn["x0"] + 0.9, y - 0.6)
    tap(d, "ntap1", xp, y - 3.3, 1.0, 1.0)
    d.box("M1", xp + 0.1, y - 2.5, xp + 0.9, y - 0.6)
    d.via(xp + 0.5, y - 2.8, "M1", "M2", 0.3, 0.6)
    return dict(g=(mn["g"][0], mp["g"][1], mp["g"][2], mp["g"][3]), n=mn, p=mp,
                out=(mn["d"][0], mn["d"][1], mp["d"][2], mn["d"][1] + 0.29))


def chain(d, a, z):
    """Inverter a's output to inverter z's gate: Metal2 up from a's output, across to a via
    beside z's nmos."""
    yz = (z["g"][1] + z["g"][3]) / 2
    xz = z["n"]["x1"] + 1.0
    d.via(xz, yz, "M1", "M2", 0.2, 0.29)
    xo = a["out"][2] - 0.15
    d.box("M2", xo - 0.15, a["out"][1], xo + 0.15, yz + 0.15)
    d.box("M2", xo - 0.15, yz - 0.15, xz + 0.15, yz + 0.15)


def res(d, r, x, y):
    """rppd turned to lie along x: returns the left pad (upper) and the right pad (lower) centres."""
    c = pcell("rppd", w="%gu" % r["w"], l="%gu" % r["l"], b=r["b"])
    d.place(c, x, y, rot=270)
    pads = sorted((p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu)
                  for p in pya.Region(c.begin_shapes_rec(li("M1"))).each())
    (ax, ay), (bx, by) = pads[0], pads[-1]
    return (x + ay, y - ax), (x + by, y - bx)


def rppd(d, r, x, y):
    """rppd at (x, y), body up from its two pads; returns the left and right pad centres."""
    c = pcell("rppd", w="%gu" % r["w"], l="%gu" % r["l"], b=r["b"])
    d.place(c, x, y)
    pads = sorted((p.bbox().center().x * ly.dbu + x, p.bbox().center().y * ly.dbu + y)
                  for p in pya.Region(c.begin_shapes_rec(li("M1"))).each())
    bb = c.dbbox()
    return pads[0], pads[-1], (x + bb.left, x + bb.right, y + bb.top)



# ---- PARTIAL INDUCTANCE AND MIM CAPACITANCE
MU0_2PI = 2e-7                 # H/m
C_MIM, C_MIM_P = 1.5e-15, 0.04e-15      # F/um2, F/um (cap_cmim)


def l_self(l, w, t):
    """Partial self inductance of a straight bar (um in, H out)."""
    return MU0_2PI * l * 1e-6 * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def m_par(l, dist):
    """Partial mutual inductance of two parallel bars of length l, centres dist apart."""
    q = l / dist
    return MU0_2PI * l * 1e-6 * (math.log(q + math.sqrt(1 + q * q)) - math.sqrt(1 + 1 / q ** 2) + 1 / q)


def cmim(w):
    return C_MIM * w * w + C_MIM_P * 4 * w
