"""Post script of bench op_check: the operating point bench osc starts from, against the end
of a power-up sweep of VDD and against the settled transient (design note 91)."""
import os
import sys

import numpy as np

from meas import values
from meas.wave import MeasError, read_table

MODES = {"1": "ln", "0": "lp"}
RE = "l.xh.xdut.xle.le#branch"
VB = "v(xh.xdut.vb)"
DT = "v(xh.xdut.xt.x21.t)"     # the first tail device's temperature rise, K
SETTLED = (27e-9, 35e-9)       # bench osc's window
# one point, not two: bench osc's +-5 mV start moves the tail by about 2e-5
SAME_REL, SAME_VB = 1e-3, 1e-3


def corner_vdd():
    """The corner's supply, as signoff gives it to a post script."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("SIGNOFF_VDD is not set to a number: no corner supply to hold the sweep to") from None


def compare(run, ln, vdd):
    """Tail current (A), VB and temperature rise at the sweep's end, at t = 0 and settled."""
    sweep = read_table(os.path.join(run, f"opc-dc-{ln}.txt"), [RE, VB, DT])
    tran = read_table(os.path.join(run, f"opc-tran-{ln}.txt"), [RE, VB, DT])
    v = sweep[next(iter(sweep))]
    if abs(v[-1] - vdd) > 1e-6:
        raise MeasError(f"opc-dc-{ln}.txt ends at {v[-1]:.6g} V, not the corner's {vdd:g} V")
    t = tran["time"]
    if t[0] != 0.0:
        raise MeasError(f"opc-tran-{ln}.txt starts at {t[0]:g} s, not at the operating point")
    sel = (t >= SETTLED[0]) & (t <= SETTLED[1])
    out = {}
    for key, col in (("i", RE), ("vb", VB), ("dt", DT)):
        out[key] = (abs(sweep[col][-1]) if key == "i" else sweep[col][-1],
                    abs(tran[col][0]) if key == "i" else tran[col][0],
                    float(np.mean(np.abs(tran[col][sel]) if key == "i" else tran[col][sel])))
    return out


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    got = {}
    failed = False
    try:
        vdd = corner_vdd()
        for ln, mode in MODES.items():
            r = compare(run, ln, vdd)
            (i_dc, i_op, i_set), (vb_dc, vb_op, _), (dt_dc, dt_op, dt_set) = r["i"], r["vb"], r["dt"]
            values.collect(got, f"itail_op_{mode}_ma", i_op * 1e3)
            values.collect(got, f"itail_sweep_{mode}_ma", i_dc * 1e3)
            values.collect(got, f"itail_settled_{mode}_ma", i_set * 1e3)
            values.collect(got, f"op_sweep_diff_{mode}_ppm", abs(i_op / i_dc - 1) * 1e6)
            values.collect(got, f"vb_diff_{mode}_uv", abs(vb_op - vb_dc) * 1e6)
            values.collect(got, f"settled_vs_op_{mode}_pct", (i_set / i_op - 1) * 100)
            values.collect(got, f"dtemp_op_{mode}_k", dt_op)
            values.collect(got, f"dtemp_settled_{mode}_k", dt_set)
            if abs(i_op / i_dc - 1) > SAME_REL or abs(vb_op - vb_dc) > SAME_VB:
                print(f"post_op_check: {mode}: bench osc starts from another point than the "
                      f"power-up sweep reaches: {i_op * 1e3:.5g} against {i_dc * 1e3:.5g} mA, "
                      f"VB {vb_op:.5g} against {vb_dc:.5g} V", file=sys.stderr)
                failed = True
    except (MeasError, OSError) as err:
        print(f"post_op_check: {err}", file=sys.stderr)
    keys = [f"{k}_{m}_{u}" for m in MODES.values() for k, u in
            (("itail_op", "ma"), ("itail_sweep", "ma"), ("itail_settled", "ma"),
             ("op_sweep_diff", "ppm"), ("vb_diff", "uv"), ("settled_vs_op", "pct"),
             ("dtemp_op", "k"), ("dtemp_settled", "k"))]
    values.require(got, keys, what="post_op_check")
    values.emit_all(got, keys)
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
