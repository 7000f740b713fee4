"""Post script of bench phase_noise: the ESTIMATE of phase noise at 1 MHz offset.

ngspice has no periodic noise analysis; every figure here is an estimate from .noise and
transient runs (doc/phase-noise.md). Reads what benches/phase_noise.sp wrote in $SIGNOFF_DIR:
  pn-tail-lf-<ln>.txt, pn-tail-hf-<ln>.txt   tail fixture's output noise current (A/rtHz)
  pn-gate-<vt>-<k>.txt                       noise of segment k's gate (mean of both sides)
  pn-pair-noise-<ln>-<k>.txt, pn-pair-gm-<ln>.txt  one pair device at half and all of the tail current
  pn-tran-<ln>-<band>-<vt>.txt               oscillation, test current, Vtune step
  pn-slope-<ln>-<band>-<vt>.txt              slope fixture: varactor currents at the same amplitude
For each mode and band the estimate at each Vtune is the power sum of five contributors
(tank loss with the pair's excess factor, the amplitude-to-phase part of the same noise through
K_I, tail noise near 2f0, upconverted tail noise at 1 MHz through K_I, varactor gate-bias noise
through each segment's own slope); the pair's gamma comes from the kit's model; the worst Vtune
is printed as pn_<mode>_dbc_hz, with its contributors. Each segment's slope is printed at every
point; the Vtune source's noise per kohm is printed apart.
"""
import math
import os
import sys

import numpy as np

from meas import netnames, noise, values
from meas.wave import MeasError, drift, frequency, read_table, swing_ppd, whole_cycles

F_M = 1e6                      # offset (Hz)
F_GAMMA = 100e6                # pair device's drain noise read above its flicker corner
L_DIFF = 2.5e-9                # differential inductance of the tank coil model (top/coil_tank.spice)
W1 = (6.75e-9, 9.25e-9)        # settled, before the test-current step at 9.25 ns
W2 = (12.25e-9, 14.75e-9)      # 3 to 5.5 ns after it, before the Vtune step at 14.75 ns
W3 = (16.25e-9, 18.75e-9)      # 1.5 to 4 ns after the Vtune step, gates held
READ_CYCLES = 4                # a 2.5 ns window holds 4 whole cycles down to 2.0 GHz
W_SLOPE = (2.0e-9, 4.0e-9)     # slope fixture, its gates settled by 2 ns; 4 cycles at 2.4 GHz
DG = 20e-3                     # V; the slope fixture moves each segment's gates by +-dg
MIN_MOVE = 0.75                # least share of the test current the pair's current must show
MIN_DVT = 0.03                 # V; the deck steps Vtune 50 mV
MAX_PW = 0.1                   # V; the pair's p-well sits within 20 mV of 0 V while the tank runs
MODES = {"1": "ln", "0": "lp"}
BANDS = ("00", "01", "10", "11")
VTS = tuple(os.environ.get("PN_VTUNES", "0.2 0.6 1.0").split())
SEGMENTS = ("0", "1", "2")
L1, L2 = "l.xh.xdut.xl.l1#branch", "l.xh.xdut.xl.l2#branch"
IINJ = "i(viinj)"
VTUNE = "v(xh.vtune)"
OUTP, OUTN = "v(xh.xdut.outp)", "v(xh.xdut.outn)"
PW = "v(xh.xdut.pw)"


def at(freq, y, f, what):
    """y interpolated (in log f) at f; an error when f lies outside the sweep."""
    freq = np.asarray(freq, float)
    if not freq[0] <= f <= freq[-1]:
        raise MeasError(f"{what}: {f:.4g} Hz lies outside the sweep "
                        f"[{freq[0]:.4g}, {freq[-1]:.4g}] Hz")
    return float(np.interp(math.log10(f), np.log10(freq), np.asarray(y, float)))


def pair_current(t, i_l1, i_l2):
    """DC current of the pair through the tank coil's halves: i(L2) - i(L1) cancels the
    differential tank current and leaves what flows from the centre tap into both sides."""
    return np.asarray(i_l2, float) - np.asarray(i_l1, float)


def current_step(t, i_pair, i_inj, vd, w1, w2):
    """Step of the pair's current between windows w1 and w2, checked against the test
    current (design review DR-15): it fails unless the pair's current moved by at least
    MIN_MOVE of the injected step. Means are taken over whole cycles of vd."""
    means = []
    for t0, t1 in (w1, w2):
        c0, c1 = whole_cycles(t, vd, t0, t1, READ_CYCLES)
        means.append((drift(t, i_pair, c0, c1).mean, drift(t, i_inj, c0, c1).mean))
    d_pair = means[1][0] - means[0][0]
    d_inj = means[1][1] - means[0][1]
    if abs(d_inj) <= 1e-6:
        raise MeasError(f"test-current step {d_inj:.3g} A is missing or too small")
    if d_pair / d_inj < MIN_MOVE:
        raise MeasError(f"the pair's current moved by {d_pair:.3g} A for a test current of "
                        f"{d_inj:.3g} A: the test current did not reach the pair")
    return d_pair, means[0][0]


def pwell_held(t, pw, path):
    """The pair's p-well near 0 V over the run: the transient's operating point can settle
    with it at -8.55 V, which its 4 Mohm tie holds for milliseconds (design note 100)."""
    worst = float(np.max(np.abs(np.asarray(pw, float))))
    if not math.isfinite(worst) or worst > MAX_PW:
        raise MeasError(f"{path}: the pair's p-well reaches {worst:.3g} V from 0 V: "
                        "the run started from a false operating point")


def oscillation(path):
    """f0, amplitude and pair current before the test current, K_I (Hz/A) and the
    settled Kvco (Hz/V) beside the point."""
    d = read_table(path, [OUTP, OUTN, L1, L2, IINJ, VTUNE, PW])
    t, vd = d["time"], d[OUTP] - d[OUTN]
    pwell_held(t, d[PW], path)
    f1 = frequency(t, vd, *W1, READ_CYCLES)
    f2 = frequency(t, vd, *W2, READ_CYCLES)
    f3 = frequency(t, vd, *W3, READ_CYCLES)
    amp = 0.5 * swing_ppd(t, vd, *W1, READ_CYCLES)
    d_i, i_pair = current_step(t, pair_current(t, d[L1], d[L2]), d[IINJ], vd, W1, W2)
    v2 = drift(t, d[VTUNE], *W2).mean
    v3 = drift(t, d[VTUNE], *W3).mean
    if abs(v3 - v2) < MIN_DVT:
        raise MeasError(f"{path}: Vtune step {v3 - v2:.4f} V is missing or too small")
    return f1, amp, i_pair, (f2 - f1) / d_i, (f3 - f2) / (v3 - v2)


def capacitance(t, vd, i, w):
    """Capacitance (F) of a branch driven by vd that draws i: the fundamental's admittance
    over whole cycles of vd in window w, its imaginary part over omega."""
    c0, c1 = whole_cycles(t, vd, *w, READ_CYCLES)
    f = frequency(t, vd, *w, READ_CYCLES)
    tt = np.linspace(c0, c1, 4000, endpoint=False)
    ph = np.exp(-2j * math.pi * f * tt)
    y = np.mean(np.interp(tt, t, i) * ph) / np.mean(np.interp(tt, t, vd) * ph)
    return y.imag / (2.0 * math.pi * f)


def fixture_slopes(path, vt):
    """The slope fixture's capacitance slopes: against Vtune over the transient's own step,
    and against each segment's gates (+-DG, central)."""
    names = ["ib", "iv"] + [f"i{s}{k}" for k in SEGMENTS for s in "ud"]
    d = read_table(path, ["v(slp)", "v(sln)"] + names)
    t, vd = d["time"], d["v(slp)"] - d["v(sln)"]
    c = {n: capacitance(t, vd, d[n], W_SLOPE) for n in names}
    dc_vtune = (c["iv"] - c["ib"]) / dvt_of(vt)
    return dc_vtune, [(c[f"iu{k}"] - c[f"id{k}"]) / (2.0 * DG) for k in SEGMENTS]


def dvt_of(vt):
    """The deck's Vtune step: 50 mV toward mid-range."""
    return -0.05 if float(vt) > 0.7 else 0.05


def pair_gamma(run, ln, temp_k):
    """The pair's channel noise factor from the kit's model: the larger of one pair device's
    gamma at half the mode's tail current (the balanced point) and at all of it."""
    gm = read_table(os.path.join(run, f"pn-pair-gm-{ln}.txt"), ["gm1", "gm2"])
    gammas = []
    for k in ("1", "2"):
        n = read_table(os.path.join(run, f"pn-pair-noise-{ln}-{k}.txt"), ["onoise_spectrum"])
        s_id = at(n["frequency"], n["onoise_spectrum"], F_GAMMA, f"pair noise {k}")
        gammas.append(noise.channel_gamma(s_id, float(gm[f"gm{k}"][0]), temp_k))
    return max(gammas)


def gate_noise(run, vt, segment):
    g = read_table(os.path.join(run, f"pn-gate-{vt}-{segment}.txt"), ["onoise_spectrum"])
    return at(g["frequency"], g["onoise_spectrum"], F_M, f"gate noise, segment {segment}")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    netnames.require(run, "post_phase_noise")
    temp_k = noise.kelvin(float(os.environ.get("SIGNOFF_TEMP", "27")))
    got = {}
    for ln, mode in MODES.items():
        try:
            lf = read_table(os.path.join(run, f"pn-tail-lf-{ln}.txt"), ["onoise_spectrum"])
            hf = read_table(os.path.join(run, f"pn-tail-hf-{ln}.txt"), ["onoise_spectrum"])
            i_lf = at(lf["frequency"], lf["onoise_spectrum"], F_M, "tail noise at 1 MHz")
            gamma = pair_gamma(run, ln, temp_k)
        except MeasError as err:
            print(f"post_phase_noise: {mode}: {err}", file=sys.stderr)
            continue
        values.emit(f"tail_in_1mhz_{mode}_pa", i_lf * 1e12)
        values.emit(f"pair_gamma_{mode}", gamma)
        for band in BANDS:
            pts = {}
            try:
                for vt in VTS:
                    tag = f"{ln}-{band}-{vt}"
                    v_g = [gate_noise(run, vt, k) for k in SEGMENTS]
                    f0, amp, i_tail, k_i, kvco = oscillation(os.path.join(run, f"pn-tran-{tag}.txt"))
                    dc_vt, dc_seg = fixture_slopes(os.path.join(run, f"pn-slope-{tag}.txt"), vt)
                    k_seg = noise.segment_slopes(kvco, dc_seg, dc_vt)
                    i_2f0 = at(hf["frequency"], hf["onoise_spectrum"], 2 * f0, "tail noise at 2f0")
                    # loaded tank from the current-limited amplitude: reads R_p low where the
                    # swing is voltage-limited, which reads the tank term high (safe side)
                    r_p = math.pi * amp / (2.0 * i_tail)
                    q = r_p / (2.0 * math.pi * f0 * L_DIFF)
                    pts[float(vt)] = dict(r_p=r_p, q=q, v_g=v_g, f0=f0, amp=amp, k_seg=k_seg,
                                          i_tail=i_tail, k_i=k_i, i_2f0=i_2f0, kvco=abs(kvco))
            except MeasError as err:
                print(f"post_phase_noise: {mode} band {band}: {err}", file=sys.stderr)
                continue
            worst = None
            for v in sorted(pts):
                p = pts[v]
                kvco = p["kvco"]
                f_ex = noise.excess_factor(gamma, p["i_tail"], p["r_p"], p["amp"])
                i_near_f0 = math.sqrt(f_ex * 4.0 * noise.K_B * temp_k / p["r_p"])
                parts = {
                    "tank": noise.tank_dbc_hz(F_M, p["f0"], p["q"], p["r_p"], p["amp"],
                                              gamma, temp_k, i_tail=p["i_tail"]),
                    # the same tank and pair noise, its in-phase half through K_I
                    "tank_am": noise.ampm_dbc_hz(F_M, p["k_i"], i_near_f0),
                    "tail2f0": noise.tail_2f0_dbc_hz(F_M, p["f0"], p["q"], p["r_p"],
                                                     p["amp"], p["i_2f0"]),
                    "taillf": noise.tail_lf_dbc_hz(F_M, p["k_i"], i_lf),
                    "varactor": noise.gate_bias_dbc_hz(F_M, p["k_seg"], p["v_g"]),
                }
                total = noise.total_dbc_hz(list(parts.values()))
                vtune_1k = noise.fm_dbc_hz(F_M, kvco * math.sqrt(4 * noise.K_B * temp_k * 1e3))
                if worst is None or total > worst[0]:
                    worst = (total, v, parts, kvco, p, vtune_1k)
            total, v, parts, kvco, p, vtune_1k = worst
            tag = f"{mode}_{band}"
            for vt, q in sorted(pts.items()):
                for k, k_i in zip(SEGMENTS, q["k_seg"]):
                    values.emit(f"kseg{k}_{tag}_vt{round(vt * 10):02d}_mhz_v", k_i / 1e6)
            values.emit(f"est_worst_vtune_{tag}_v", v)
            for name, level in parts.items():
                values.emit(f"est_{name}_{tag}_dbc_hz", level)
            values.emit(f"est_vtune_src_per_kohm_{tag}_dbc_hz", vtune_1k)
            values.emit(f"est_kvco_{tag}_mhz_v", kvco / 1e6)
            values.emit(f"est_ki_{tag}_ghz_a", p["k_i"] / 1e9)
            values.emit(f"est_rp_{tag}_ohm", p["r_p"])
            values.emit(f"est_q_{tag}", p["q"])
            values.emit(f"est_amp_{tag}_v", p["amp"])
            values.collect(got, (f"pn_{mode}_dbc_hz", band), total)
            values.collect(got, ("kvco_peak_mhz_v", mode, band),
                           max(q["kvco"] for q in pts.values()) / 1e6)
            values.collect(got, ("ki_max_ghz_a", mode, band),
                           max(abs(q["k_i"]) for q in pts.values()) / 1e9)
    sens = values.grid(["kvco_peak_mhz_v", "ki_max_ghz_a"], list(MODES.values()), BANDS)
    keys = [(f"pn_{m}_dbc_hz", b) for m in MODES.values() for b in BANDS]
    values.require(got, sens + keys, what="post_phase_noise (estimate)")
    values.emit_all(got, sens)
    print("ESTIMATE: every pn figure below is an estimate from .noise and transients")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
