"""Post script of bench headroom: least tail V_CE while oscillating, less the knee V_CE."""
import os
import sys

import numpy as np

from meas import values
from meas.wave import MeasError, read_table

T0, T1 = 12e-9, 20e-9          # settled window of the deck's kicked 20 ns runs
MODES = {"1": "ln", "0": "lp"}


def knee(vce, ic):
    """Highest V_CE where I_C crosses 0.95 of its value at V_CE = 1 V (linear interpolation)."""
    order = np.argsort(vce)
    vce, ic = vce[order], ic[order]
    if vce[0] > 0.3 or vce[-1] < 1.0:
        raise MeasError(f"knee: sweep covers V_CE {vce[0]:.3f} to {vce[-1]:.3f} V, "
                        "needs 0.3 V or less up to 1 V")
    level = 0.95 * float(np.interp(1.0, vce, ic))
    below = np.flatnonzero(ic < level)
    if below.size == 0:
        raise MeasError("knee: I_C never falls 5% below its value at 1 V in the sweep")
    k = below[-1]
    if k + 1 >= vce.size:
        raise MeasError("knee: I_C is below 95% at the top of the sweep")
    return float(vce[k] + (level - ic[k]) / (ic[k + 1] - ic[k]) * (vce[k + 1] - vce[k]))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    got = {}
    for ln, mode in MODES.items():
        try:
            d = read_table(os.path.join(run, f"hr-tran-{ln}.txt"),
                           required=["v(xh.xdut.cs)", "v(xh.xdut.xt.ei)"])
            t = d["time"]
            sel = (t >= T0) & (t <= T1)
            if sel.sum() < 100:
                raise MeasError(f"hr-tran-{ln}.txt: too few samples in the settled window")
            vce_min = float(np.min(d["v(xh.xdut.cs)"][sel] - d["v(xh.xdut.xt.ei)"][sel]))
            k = read_table(os.path.join(run, f"hr-knee-{ln}.txt"),
                           required=["v(ck)", "v(ek)", "i(vck)"])
            vk = knee(k["v(ck)"] - k["v(ek)"], -k["i(vck)"])
            values.emit(f"vce_min_{mode}_mv", 1e3 * vce_min)
            values.emit(f"vce_knee_{mode}_mv", 1e3 * vk)
            values.collect(got, ("vce_margin_mv", mode), 1e3 * (vce_min - vk))
        except MeasError as err:
            print(f"post_headroom: {mode}: {err}", file=sys.stderr)
    keys = values.grid(["vce_margin_mv"], list(MODES.values()))
    values.require(got, keys, what="post_headroom")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
