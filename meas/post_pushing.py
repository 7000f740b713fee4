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
# READ WINDOWS OF RUN a: settled, 3-6 ns after the step inward, 3-6 ns after the step back
# The frequency drifts after the start (bias filter, tail temperature): the two fast reads,
# equally spaced, cancel a drift common to both, and the DC read compares run b with run a at
# the same time after their start.
WINDOWS = ((11.1e-9, 14.1e-9), (17.5e-9, 20.5e-9), (24e-9, 27e-9))
MIN_STEP = 0.02                # V; the deck steps 30 mV


def read(path, windows=WINDOWS):
    """Frequency and mean supply in each window of one run."""
    d = read_table(path, COLS)
    t, vd = d["time"], d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"]
    out = []
    for t0, t1 in windows:
        sel = (t >= t0) & (t <= t1)
        out.append((frequency(t, vd, t0, t1), float(np.mean(d["v(vdd)"][sel]))))
    return out


def slope(df, dv, what):
    """df / dv in MHz/V; an error when the supply did not step."""
    if abs(dv) < MIN_STEP:
        raise MeasError(f"{what}: supply step {dv:.4f} V is missing or too small")
    return df / dv / 1e6


def point(run, ln, band, vt):
    """Fast (drift cancelled, and each way) and DC pushing at one mode, band and Vtune."""
    (f1, v1), (f2, v2), (f3, v3) = read(os.path.join(run, f"push-a-{ln}-{band}-{vt}.txt"))
    ((fb, vb),) = read(os.path.join(run, f"push-b-{ln}-{band}-{vt}.txt"), WINDOWS[:1])
    return {"fast": slope((f2 - f1) - (f3 - f2), (v2 - v1) - (v3 - v2), "fast, both ways"),
            "fast_step": slope(f2 - f1, v2 - v1, "fast"),
            "fast_back": slope(f3 - f2, v3 - v2, "fast back"),
            "dc": slope(fb - f1, vb - v1, "DC")}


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
