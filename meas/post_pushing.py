"""Post script of bench pushing: supply pushing per mode and band, from DC to 50 MHz."""
import os
import sys

import numpy as np

from meas import netnames, values
from meas.wave import MeasError, frequency, read_table

MODES = {"1": "ln", "0": "lp"}
BANDS = ("00", "01", "10", "11")
VTS = ("0.2", "0.6")
COLS = ["v(xh.xdut.outp)", "v(xh.xdut.outn)", "v(vdd)"]
# READ WINDOWS: before the step and 2.5 to 4.5 ns after it, in both runs
# The frequency drifts after the gates' release (a megahertz over the two reads): a and b drift
# alike, so the change in a less the change in b is the step's own, and b against a at the
# first read compares the two supplies at the same time after the start (DC).
WINDOWS = ((2.8e-9, 4.8e-9), (7.3e-9, 9.3e-9))
MIN_CYCLES = 3                 # 2 ns windows hold 4.4 cycles at 2.2 GHz
MIN_STEP = 0.02                # V; the deck steps 30 mV


def read(path, windows=WINDOWS, min_cycles=MIN_CYCLES):
    """Frequency and mean supply in each window of one run."""
    d = read_table(path, COLS)
    t, vd = d["time"], d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"]
    out = []
    for t0, t1 in windows:
        sel = (t >= t0) & (t <= t1)
        out.append((frequency(t, vd, t0, t1, min_cycles), float(np.mean(d["v(vdd)"][sel]))))
    return out


def slope(df, dv, what):
    """df / dv in MHz/V; an error when the supply did not step."""
    if abs(dv) < MIN_STEP:
        raise MeasError(f"{what}: supply step {dv:.4f} V is missing or too small")
    return df / dv / 1e6


def point(run, ln, band, vt):
    """Fast pushing (drift cancelled), each run's step with its drift, and DC pushing."""
    (fa1, va1), (fa2, va2) = read(os.path.join(run, f"push-a-{ln}-{band}-{vt}.txt"))
    (fb1, vb1), (fb2, vb2) = read(os.path.join(run, f"push-b-{ln}-{band}-{vt}.txt"))
    return {"fast": slope((fa2 - fa1) - (fb2 - fb1), (va2 - va1) - (vb2 - vb1), "fast, both runs"),
            "fast_a": slope(fa2 - fa1, va2 - va1, "fast, run a"),
            "fast_b": slope(fb2 - fb1, vb2 - vb1, "fast, run b"),
            "dc": slope(fb1 - fa1, vb1 - va1, "DC")}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    netnames.require(run, "post_pushing")
    got = {}
    for ln, mode in MODES.items():
        for band in BANDS:
            tag = f"{mode}_{band}"
            try:
                worst = {"fast": 0.0, "dc": 0.0}
                for vt in VTS:
                    k = point(run, ln, band, vt)
                    for name, value in k.items():
                        values.emit(f"kpush_{name}_{tag}_{vt.replace('.', 'v')}_mhz_v", value)
                    worst["fast"] = max(worst["fast"], abs(k["fast"]))
                    worst["dc"] = max(worst["dc"], abs(k["dc"]))
                values.collect(got, ("kpush_fast_mhz_v", mode, band), worst["fast"])
                values.collect(got, ("kpush_dc_mhz_v", mode, band), worst["dc"])
                values.collect(got, ("kpush_mhz_v", mode, band), max(worst.values()))
            except MeasError as err:
                print(f"post_pushing: {mode} band {band}: {err}", file=sys.stderr)
    keys = values.grid(["kpush_fast_mhz_v", "kpush_dc_mhz_v", "kpush_mhz_v"],
                       list(MODES.values()), BANDS)
    values.require(got, keys, what="post_pushing")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
