"""Command bench system: writes its deck around the configured netlist, runs it, and prints the
swing at the divider input in each mode where the divider toggles at f0/2."""
import os
import re
import subprocess
import sys

import numpy as np

from meas import values
from meas.cosim import require_logic, stage_vvp
from meas.deck import BenchError, copy_spiceinit, inline
from meas.wave import MeasError, frequency, read_table, swing_ppd

DECK = "benches/system.sp"
VVP = "build/rtl/system_cosim.vvp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TMAX = "10n"            # the waits (20 ns stalled the tail at ff_hot_lowv)
WINDOW = 8e-9          # read window at the end of each mode's oscillation
GUARD = 2e-9           # window's end before en_tail falls (pin buffer and clamp)
SETTLED = 0.02         # swing in the window against the window before it
TAIL = "l.xh.xdut.xle.le#branch"
COLUMNS = ["v(dp)", "v(dn)", "v(qp)", "v(qn)", "v(xh.xdut.outp)", "v(xh.xdut.outn)",
           "v(xh.et)", "v(xh.ln)", "v(xh.eb)", "v(done)", TAIL]


def write_deck(root, run):
    vvp = os.path.join(root, VVP)
    # a missing .vvp hangs ngspice at d_cosim's load, using no CPU
    if not os.path.isfile(vvp):
        raise BenchError(f"{VVP} is missing (make rtl)")
    copy_spiceinit(run)
    stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    body = inline(DECK, root)
    title, rest = body.split("\n", 1)
    rest = rest.replace("@VVP@", stage_vvp(vvp, run)).replace("@TMAX@", TMAX)
    deck = "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {stdcells}",
                      rest])
    with open(os.path.join(run, "run.sp"), "w") as fh:
        fh.write(deck)


def run_ngspice(run):
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(run, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                             stderr=subprocess.STDOUT, env=env)
    if rc != 0:
        raise BenchError(f"ngspice exited with {rc} (run.log)")
    require_logic(os.path.join(run, "run.log"))


def edges(t, v, level):
    """Rising and falling crossing instants of v through level (s), interpolated."""
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc[above[k + 1]], tc[~above[k + 1]]


def windows(d, vdig):
    """Read windows (t0, t1) of the low-power and low-noise oscillation, from the en_tail and
    ln pins: low power before en_tail first falls, low noise at the end of the record."""
    t = d["time"]
    rise, fall = edges(t, d["v(xh.et)"], vdig / 2)
    if rise.size != 2 or fall.size != 1 or not rise[0] < fall[0] < rise[1]:
        raise MeasError(f"en_tail rose {rise.size} and fell {fall.size} times; "
                        "expected rise, fall, rise")
    ln_rise, ln_fall = edges(t, d["v(xh.ln)"], vdig / 2)
    if ln_rise.size != 1 or ln_fall.size != 0 or not fall[0] - 30e-9 < ln_rise[0] < rise[1]:
        raise MeasError("the ln pin did not rise once, beside en_tail's fall")
    eb_rise, _ = edges(t, d["v(xh.eb)"], vdig / 2)
    if eb_rise.size != 1:
        raise MeasError("en_bias did not rise once")
    spans = {"lp": (rise[0], fall[0] - GUARD), "ln": (rise[1], t[-1])}
    for mode, (a, b) in spans.items():
        if b - a < 2 * WINDOW:
            raise MeasError(f"{mode}: only {(b - a) * 1e9:.1f} ns of oscillation")
    return spans, eb_rise[0], rise, fall


def measure(path, vdig):
    d = read_table(path, required=COLUMNS)
    t = d["time"]
    spans, t_bias, rise, fall = windows(d, vdig)
    values.emit("wait_lp_us", (rise[0] - t_bias) * 1e6)
    values.emit("wait_ln_us", (rise[1] - fall[0]) * 1e6)
    got = {}
    tank = d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"]
    for mode, (a, b) in spans.items():
        t0, t1 = b - WINDOW, b
        try:
            f0 = frequency(t, tank, t0, t1)
            fq = frequency(t, d["v(qp)"] - d["v(qn)"], t0, t1)
            sel = (t >= t0) & (t <= t1)
            values.emit(f"f0_{mode}_ghz", f0 / 1e9)
            values.emit(f"fdiv_{mode}_ghz", fq / 1e9)
            values.emit(f"itail_{mode}_ma", float(abs(d[TAIL][sel].mean())) * 1e3)
            values.emit(f"osc_{mode}_ns", (b - a) * 1e9)
            if abs(fq / (f0 / 2) - 1) > 0.01:
                print(f"system: {mode}: the divider runs at {fq / 1e9:.4f} GHz, not f0/2 = "
                      f"{f0 / 2e9:.4f} GHz; no swing value", file=sys.stderr)
                continue
            now = swing_ppd(t, tank, t0, t1)
            before = swing_ppd(t, tank, t0 - WINDOW, t0)
            values.emit(f"tank_{mode}_mvppd", 1e3 * now)
            if abs(now / before - 1) > SETTLED:
                print(f"system: {mode}: tank swing {1e3 * before:.1f} then {1e3 * now:.1f} mVppd, "
                      "not settled; no swing value", file=sys.stderr)
                continue
            values.collect(got, ("swing_mvppd", mode), 1e3 * swing_ppd(t, d["v(dp)"] - d["v(dn)"], t0, t1))
        except MeasError as err:
            print(f"system: {mode}: {err}", file=sys.stderr)
    keys = values.grid(["swing_mvppd"], list(spans))
    values.require(got, keys, what="system")
    values.emit_all(got, keys)


def main():
    root = os.getcwd()
    run = os.environ.get("SIGNOFF_DIR")
    try:
        if not run:
            raise BenchError("SIGNOFF_DIR is not set")
        write_deck(root, run)
        run_ngspice(run)
        measure(os.path.join(run, "system.txt"), float(os.environ["SIGNOFF_VDIG"]))
    except (BenchError, MeasError, KeyError) as err:
        print(f"system: {err}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
