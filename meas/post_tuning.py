"""Post script of bench tuning: coverage, overlap, band order and the varactor-gate drift.

Reads tun-<ln>-<b1b0>-<vt>.txt that benches/tuning.sp wrote in $SIGNOFF_DIR: ln 1 (low noise)
and 0 (low power), bands 00 01 10 11, Vtune 0.2 and 1.0 V. A band's range runs from its
frequency at Vtune 1.0 V (most varactor capacitance) to that at 0.2 V.
"""
import os
import sys

from meas import netnames, values
from meas.wave import MeasError, cycle_frequency, drift, frequency, read_table, whole_cycles

T0, T1 = 7.7e-9, 10.7e-9       # settled window; the deck kicks the tank and releases the gates at 6.5 ns
MODES = {"1": "ln", "0": "lp"}
BANDS = ("00", "01", "10", "11")
VTS = ("0.2", "1.0")


LEVELS = {"0": "v(xh.vvar)", "1": "v(xh.xdut.xcore.xvar_t1)", "2": "v(xh.xdut.xcore.xvar_t2)"}
GATES = {f"v(xh.xdut.xcore.xvar_g{side}{k})": level for k, level in LEVELS.items() for side in "pn"}


def gate_offset(d, vd, t0, t1):
    """Worst |average of a varactor gate - its bias level| over the whole cycles of vd in
    [t0, t1] (V)."""
    c0, c1 = whole_cycles(d["time"], vd, t0, t1)
    return max(abs(drift(d["time"], d[g] - d[level], c0, c1).mean) for g, level in GATES.items())


def point(run, ln, band, vt):
    d = read_table(os.path.join(run, f"tun-{ln}-{band}-{vt}.txt"),
                   required=["v(xh.xdut.outp)", "v(xh.xdut.outn)", *LEVELS.values(), *GATES])
    t = d["time"]
    vd = d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"]
    f = frequency(t, vd, T0, T1)
    tc, fc = cycle_frequency(t, vd, T0, T1)
    slope = drift(tc, fc, tc[0], tc[-1]).slope               # Hz/s
    return f, gate_offset(d, vd, T0, T1), slope


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    netnames.require(run, "post_tuning")
    f, got = {}, {}
    worst_off, worst_drift = {}, {}
    for ln, mode in MODES.items():
        for band in BANDS:
            for vt in VTS:
                try:
                    fv, off, slope = point(run, ln, band, vt)
                except MeasError as err:
                    print(f"post_tuning: {mode} band {band} Vtune {vt}: {err}", file=sys.stderr)
                    continue
                f[(mode, band, vt)] = fv
                values.emit(f"f_{mode}_{band}_{vt.replace('.', 'v')}_ghz", fv / 1e9)
                worst_off[mode] = max(worst_off.get(mode, 0.0), abs(off) * 1e3)
                worst_drift[mode] = max(worst_drift.get(mode, 0.0), abs(slope) * 1e-12)
    expected = [(m, b, v) for m in MODES.values() for b in BANDS for v in VTS]
    missing = [k for k in expected if k not in f]
    if missing:
        print(f"post_tuning: missing points {missing}", file=sys.stderr)
        raise SystemExit(1)
    for mode in MODES.values():
        pts = [f[(mode, b, v)] for b in BANDS for v in VTS]
        values.collect(got, ("f_bottom_ghz", mode), min(pts) / 1e9)
        values.collect(got, ("f_top_ghz", mode), max(pts) / 1e9)
        faults = 0
        for lo, hi in zip(BANDS, BANDS[1:]):
            top_lo, bottom_hi = f[(mode, lo, "0.2")], f[(mode, hi, "1.0")]
            values.collect(got, ("overlap_mhz", mode, lo), (top_lo - bottom_hi) / 1e6)
            faults += sum(f[(mode, hi, v)] <= f[(mode, lo, v)] for v in VTS)
        faults += sum(f[(mode, b, "0.2")] <= f[(mode, b, "1.0")] for b in BANDS)
        values.collect(got, ("band_order_faults", mode), faults)
        values.collect(got, ("gate_offset_mv", mode), worst_off[mode])
        values.collect(got, ("drift_mhz_per_us", mode), worst_drift[mode])
    keys = (values.grid(["f_bottom_ghz", "f_top_ghz", "band_order_faults", "gate_offset_mv",
                         "drift_mhz_per_us"], list(MODES.values()))
            + values.grid(["overlap_mhz"], list(MODES.values()), BANDS[:3]))
    values.require(got, keys, what="post_tuning")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
