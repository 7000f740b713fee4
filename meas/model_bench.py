"""Command benches model and spur: transistor runs at this corner, the model fitted to them.

Usage: python3 -m meas.model_bench model|spur
"""

import os
import shutil
import subprocess
import sys
import time

import numpy as np

from meas import values
from meas.model import (curve, error_pct, fit_curve, phase_error_cycles, pushing,
                        spectrum_db, spur_dbc)
from meas.wave import MeasError, frequency, read_table

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "model_tran.sp")
OSDI = os.path.join(ROOT, "build", "model", "vco.osdi")
MODES = {"1": "ln", "0": "lp"}
BANDS = ("00", "01", "10", "11")

# Vtune points of benches/model_tran.sp: (Vtune, read window in s, use)
POINTS = [(1.1, 2.6e-9, 4.6e-9, "fit"), (1.0, 6.5e-9, 8.5e-9, "compare"),
          (0.8, 10.4e-9, 12.4e-9, "fit"), (0.6, 14.3e-9, 16.3e-9, "compare"),
          (0.4, 18.2e-9, 20.2e-9, "fit"), (0.1, 22.1e-9, 24.1e-9, "fit"),
          (0.2, 26.0e-9, 28.0e-9, "compare")]
# supply step at Vtune 0.2 V: before and after windows
PUSH_BEFORE = (31e-9, 33e-9)
PUSH_AFTER = (35e-9, 37e-9)
MIN_CYCLES = 3                 # 2 ns windows hold 4.3 periods at 2.15 GHz, so 3 whole cycles
COLS = ["v(xh.xdut.outp)", "v(xh.xdut.outn)", "v(vdd)", "v(xh.vtune)"]

# model runs: staircase step and read window, constant-frequency run
M_STEP = 8e-9
M_READ = (3e-9, 8e-9)
PHASE_STOP = 1e-6
PHASE_FROM = 20e-9


def fail(msg):
    print(f"model_bench: {msg}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run through signoff)")
    return value


def spiceinit(run):
    """signoff's .spiceinit for this configuration, copied beside the decks."""
    d = run
    for _ in range(6):
        d = os.path.dirname(d)
        cand = os.path.join(d, "spice", ".spiceinit")
        if os.path.isfile(cand):
            shutil.copy(cand, os.path.join(run, ".spiceinit"))
            return
    fail(f"no spice/.spiceinit above {run}")


def ngspice(run, deck, expect):
    """Start ngspice on deck in run; returns the process (check with finish)."""
    log = open(os.path.join(run, deck.replace(".sp", ".log")), "w")
    envv = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT, env=envv), deck, expect


def finish(run, procs):
    """Wait for the processes; CPU seconds of the children. Fails on any error."""
    t0 = os.times()
    for p, deck, expect in procs:
        rc = p.wait()
        text = open(os.path.join(run, deck.replace(".sp", ".log"))).read()
        if rc != 0:
            fail(f"ngspice {deck} exited with {rc}")
        for bad in ("rror", "aborted", "too small"):
            if bad in text:
                fail(f"ngspice {deck}: '{bad}' in its log")
        if expect and f"transients = {expect}" not in text:
            fail(f"ngspice {deck}: did not report {expect} transients")
    t1 = os.times()
    return (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)


# ------------------------------------------------------------------ transistor runs

def transistor_decks(run, modes, bands):
    """One deck per mode (the two run side by side); returns the started processes."""
    text = open(DECK).read()
    stdcell = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(stdcell):
        fail(f"no standard-cell netlist at {stdcell}")
    procs = []
    for ln in modes:
        b1s = " ".join(sorted({b[0] for b in bands}))
        b0s = " ".join(sorted({b[1] for b in bands}))
        deck = (text.replace("SIGNOFF_HEADER", env("SIGNOFF_HEADER"))
                .replace("SIGNOFF_NETLIST", env("SIGNOFF_NETLIST"))
                .replace("SIGNOFF_STDCELL", stdcell)
                .replace("foreach lnv LNV", f"foreach lnv {ln}")
                .replace("foreach b1v B1V", f"foreach b1v {b1s}")
                .replace("foreach b0v B0V", f"foreach b0v {b0s}"))
        name = f"tran-{ln}.sp"
        with open(os.path.join(run, name), "w") as fh:
            fh.write(deck)
        procs.append(ngspice(run, name, len(bands)))
    return procs


def measure_transistor(path):
    """Frequency and amplitude at each Vtune point, and the fast pushing (Hz/V)."""
    d = read_table(path, COLS)
    t = d["time"]
    v = d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"]
    pts = []
    for vt, t0, t1, use in POINTS:
        sel = (t >= t0) & (t <= t1)
        vt_read = float(np.mean(d["v(xh.vtune)"][sel] - d["v(vdd)"][sel])) + float(env("SIGNOFF_VDD"))
        if abs(vt_read - vt) > 0.01:
            raise MeasError(f"{path}: Vtune read {vt_read:.4f} V, the deck sets {vt} V")
        pts.append({"vt": vt, "use": use, "f": frequency(t, v, t0, t1, min_cycles=MIN_CYCLES),
                    "amp": float(np.ptp(v[sel]) / 2)})
    return pts, pushing(t, v, d["v(vdd)"], PUSH_BEFORE, PUSH_AFTER, MIN_CYCLES)


# ------------------------------------------------------------------ model runs

def model_card(name, vnom, fits, kfs, amps):
    """A .model card of vco_model: fitted curves, fast pushing and amplitude."""
    p = [f"vnom={vnom}"]
    for (mode, band), c in fits.items():
        p += [f"{mode}{band}_c{k}={ck:.9g}" for k, ck in enumerate(c)]
    for (mode, band), k in kfs.items():
        p.append(f"{mode}{band}_kf={k:.6g}")
    for mode, a in amps.items():
        p.append(f"a_{mode}={a:.4g}")
    lines = [f".model {name} vco_model"]
    for i in range(0, len(p), 6):
        lines.append("+ " + " ".join(p[i:i + 6]))
    return "\n".join(lines)


def model_head(title, card):
    return (f"{title}\n{card}\n.options method=gear\n"
            f"VDIG vdig 0 {env('SIGNOFF_VDIG')}\nVHI hi 0 {env('SIGNOFF_VDIG')}\nVLO lo 0 0\n")


def pins(ln, band):
    return ("hi" if ln == "1" else "lo", "hi" if band[0] == "1" else "lo",
            "hi" if band[1] == "1" else "lo")


def model_tuning_deck(card, vdd, combos, vts):
    """Every band and mode side by side, Vtune stepped through vts (M_STEP each)."""
    pwl = []
    for k, vt in enumerate(vts):
        pwl += [f"{k * M_STEP + (0.1e-9 if k else 0):.4g}", f"{vt}",
                f"{(k + 1) * M_STEP:.4g}", f"{vt}"]
    s = model_head("model tuning: the fitted model at the Vtune points, each mode and band", card)
    s += f"VDD vdd 0 {vdd}\nVT vtune 0 PWL({' '.join(pwl)})\n"
    vecs = []
    for ln, band in combos:
        l, b1, b0 = pins(ln, band)
        s += f"N{ln}{band} p{ln}{band} n{ln}{band} vdd 0 vtune hi {l} {b1} {b0} vm\n"
        vecs.append(f"v(p{ln}{band},n{ln}{band})")
    s += (".control\nset num_threads=1\npre_osdi " + OSDI + "\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 5p {len(vts) * M_STEP:.4g} 0 5p uic\n"
          f"wrdata model-tuning.txt v(vtune) {' '.join(vecs)}\n"
          "echo \"transients = 1\"\n.endc\n.end\n")
    return s, vecs


def model_phase_deck(card, vdd, vt):
    s = model_head("model phase: constant frequency, LN band 00", card)
    s += (f"VDD vdd 0 {vdd}\nVT vtune 0 {vt}\n"
          "N1 p n vdd 0 vtune hi hi lo lo vm\n"
          ".control\nset num_threads=1\npre_osdi " + OSDI + "\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 5p {PHASE_STOP:.4g} 0 5p uic\nwrdata model-phase.txt v(p,n)\n"
          "echo \"transients = 1\"\n.endc\n.end\n")
    return s


def model_spur_deck(card, vdd, vt, fr=50e6):
    """LN band 11 with a 20 mVpp ripple of 0.3 ns edges (fr, 50 MHz) through 1 ohm and 10 pF."""
    s = model_head(f"model spur: 20 mVpp {fr / 1e6:g} MHz edged ripple on VDD, LN band 11", card)
    s += (f"VS vs 0 PULSE({vdd - 0.01} {vdd + 0.01} 0 0.3n 0.3n {0.5 / fr - 0.3e-9:.6g} "
          f"{1 / fr:.6g})\n"
          "RS vs vdd 1\nCS vdd 0 10p\n"
          f"BVT vtune 0 V=v(vdd) - {vdd} + {vt}\n"
          "N1 p n vdd 0 vtune hi hi hi hi vm\n"
          ".control\nset num_threads=1\npre_osdi " + OSDI + "\nset wr_singlescale\nset wr_vecnames\n"
          "tran 5p 1.1u 0 5p uic\nwrdata model-spur.txt v(p,n) v(vdd)\n"
          "echo \"transients = 1\"\n.endc\n.end\n")
    return s


def run_model(run, name, text):
    if not os.path.isfile(OSDI):
        fail(f"{OSDI} is missing (make model)")
    with open(os.path.join(run, name), "w") as fh:
        fh.write(text)
    return finish(run, [ngspice(run, name, 1)])


# ------------------------------------------------------------------ benches

def transistor_stage(run, modes, bands):
    spiceinit(run)
    cpu = finish(run, transistor_decks(run, modes, bands))
    meas, kfs, fits, amps = {}, {}, {}, {}
    for ln in modes:
        a = []
        for band in bands:
            path = os.path.join(run, f"tr-{ln}-{band}.txt")
            try:
                pts, kf = measure_transistor(path)
            except MeasError as err:
                fail(f"{MODES[ln]} band {band}: {err}")
            fit = [p for p in pts if p["use"] == "fit"]
            key = (MODES[ln], band)
            meas[key] = pts
            kfs[key] = kf
            fits[key] = fit_curve([p["vt"] for p in fit], [p["f"] for p in fit])
            a += [p["amp"] for p in pts]
        amps[MODES[ln]] = float(np.median(a))
    return cpu, meas, kfs, fits, amps


def bench_model(run):
    vdd = float(env("SIGNOFF_VDD"))
    cpu_t, meas, kfs, fits, amps = transistor_stage(run, tuple(MODES), BANDS)
    card = model_card("vm", vdd, fits, kfs, amps)
    with open(os.path.join(run, "model-card.spice"), "w") as fh:
        fh.write(card + "\n")

    combos = [(ln, band) for ln in MODES for band in BANDS]
    vts = [p[0] for p in POINTS]
    text, vecs = model_tuning_deck(card, vdd, combos, vts)
    cpu_m = run_model(run, "model-tuning.sp", text)
    d = read_table(os.path.join(run, "model-tuning.txt"), ["v(vtune)"] + vecs)
    got = {}
    rows = ["mode,band,vtune_v,use,f_transistor_mhz,f_model_mhz,f_fit_mhz"]
    for (ln, band), vec in zip(combos, vecs):
        key = (MODES[ln], band)
        for k, p in enumerate(meas[key]):
            f_m = frequency(d["time"], d[vec], k * M_STEP + M_READ[0], k * M_STEP + M_READ[1])
            rows.append(f"{key[0]},{band},{p['vt']},{p['use']},{p['f'] / 1e6:.3f},"
                        f"{f_m / 1e6:.3f},{float(curve(fits[key], p['vt'])) / 1e6:.3f}")
            if p["use"] == "compare":
                values.collect(got, ("f_error_pct", key[0], band, p["vt"]),
                               error_pct(f_m, p["f"]))
        values.collect(got, ("kpush_fast_mhz_v", key[0], band), abs(kfs[key]) / 1e6)
    with open(os.path.join(run, "model-tuning.csv"), "w") as fh:
        fh.write("\n".join(rows) + "\n")

    f_ideal = float(curve(fits[("ln", "00")], 0.6))
    cpu_p = run_model(run, "model-phase.sp", model_phase_deck(card, vdd, 0.6))
    dp = read_table(os.path.join(run, "model-phase.txt"), ["v(p,n)"])
    values.collect(got, "phase_error_cycles",
                   phase_error_cycles(dp["time"], dp["v(p,n)"], f_ideal, PHASE_FROM))
    for mode, a in amps.items():
        values.collect(got, f"amp_{mode}_v", a)

    keys = (values.grid(["f_error_pct"], ["ln", "lp"], BANDS, [0.2, 0.6, 1.0])
            + values.grid(["kpush_fast_mhz_v"], ["ln", "lp"], BANDS)
            + ["phase_error_cycles", "amp_ln_v", "amp_lp_v"])
    values.require(got, keys, what="model_bench")
    print(f"transistor_cpu_s = {cpu_t:.1f}")
    print(f"model_cpu_s = {cpu_m + cpu_p:.2f}")
    values.emit_all(got, keys)


def bench_spur(run):
    vdd = float(env("SIGNOFF_VDD"))
    cpu_t, meas, kfs, fits, amps = transistor_stage(run, ("1",), ("11",))
    card = model_card("vm", vdd, fits, kfs, amps)
    with open(os.path.join(run, "model-card.spice"), "w") as fh:
        fh.write(card + "\n")
    cpu_m = run_model(run, "model-spur.sp", model_spur_deck(card, vdd, 0.2))
    d = read_table(os.path.join(run, "model-spur.txt"), ["v(p,n)", "v(vdd)"])
    ripple = np.ptp(d["v(vdd)"][d["time"] > 0.1e-6])
    if not 0.018 < ripple < 0.022:
        fail(f"supply ripple {ripple * 1e3:.2f} mVpp, the deck sets 20 mVpp")
    freq, p = spectrum_db(d["time"], d["v(p,n)"], 0.1e-6, 1.1e-6, 25e-12)
    spur, f0, fs = spur_dbc(freq, p)
    got = {}
    values.collect(got, "spur_dbc", spur)
    values.collect(got, "spur_offset_mhz", abs(fs - f0) / 1e6)
    values.collect(got, "kpush_fast_ln11_mhz_v", abs(kfs[("ln", "11")]) / 1e6)
    keys = ["spur_dbc", "spur_offset_mhz", "kpush_fast_ln11_mhz_v"]
    values.require(got, keys, what="spur_bench")
    print(f"transistor_cpu_s = {cpu_t:.1f}")
    print(f"model_cpu_s = {cpu_m:.2f}")
    values.emit_all(got, keys)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "spur"):
        fail("usage: python3 -m meas.model_bench model|spur")
    run = os.path.abspath(env("SIGNOFF_DIR"))
    os.makedirs(run, exist_ok=True)
    start = time.time()
    (bench_model if argv[1] == "model" else bench_spur)(run)
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main(sys.argv)
