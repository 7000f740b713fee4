"""Post script of bench pushing: supply pushing per mode and band, fast and DC.

Reads push-fast-<ln>-<band>.txt and push-dc-<ln>-<band>.txt that benches/pushing.sp wrote in
$SIGNOFF_DIR. The step is read from the supply's own waveform (v(vdd)), so its size and sign
come from the run. Prints kpush_mhz_v (magnitude, the larger of fast and DC) per mode and band.
"""
import os
import sys

import numpy as np

from meas import values
from meas.wave import MeasError, frequency, read_table

MODES = {"1": "ln", "0": "lp"}
BANDS = ("00", "01", "10", "11")
COLS = ["v(xh.xdut.outp)", "v(xh.xdut.outn)", "v(vdd)"]


def freq_and_vdd(d, t0, t1):
    t = d["time"]
    f = frequency(t, d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"], t0, t1)
    sel = (t >= t0) & (t <= t1)
    return f, float(np.mean(d["v(vdd)"][sel]))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    got = {}
    for ln, mode in MODES.items():
        for band in BANDS:
            try:
                fast = read_table(os.path.join(run, f"push-fast-{ln}-{band}.txt"), COLS)
                dc = read_table(os.path.join(run, f"push-dc-{ln}-{band}.txt"), COLS)
                f1, v1 = freq_and_vdd(fast, 20e-9, 30e-9)
                f2, v2 = freq_and_vdd(fast, 42e-9, 52e-9)
                f3, v3 = freq_and_vdd(dc, 20e-9, 30e-9)
                if abs(v2 - v1) < 0.02 or abs(v3 - v1) < 0.02:
                    raise MeasError(f"supply step too small: fast {v2 - v1:.4f} V, "
                                    f"DC {v3 - v1:.4f} V")
                k_fast = (f2 - f1) / (v2 - v1) / 1e6
                k_dc = (f3 - f1) / (v3 - v1) / 1e6
                values.emit(f"kpush_fast_{mode}_{band}_mhz_v", k_fast)
                values.emit(f"kpush_dc_{mode}_{band}_mhz_v", k_dc)
                values.collect(got, ("kpush_mhz_v", mode, band), max(abs(k_fast), abs(k_dc)))
            except MeasError as err:
                print(f"post_pushing: {mode} band {band}: {err}", file=sys.stderr)
    keys = values.grid(["kpush_mhz_v"], list(MODES.values()), BANDS)
    values.require(got, keys, what="post_pushing")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
