"""The benches' post scripts: a missing or garbled table makes each exit non-zero with no
figure printed (design review DR-8), and two of them give a known answer on synthetic input."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from meas.post_headroom import knee
from meas.noise import K_B
from meas.post_phase_noise import (capacitance, current_step, fixture_slopes, pair_current,
                                   pair_gamma, pwell_held)
from meas.wave import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POSTS = {
    "post_osc": ["osc-1.txt", "osc-0.txt"],
    "post_tuning": ["tun-1-00-0.2.txt"],
    "post_startup": ["startup.txt"],
    "post_headroom": ["hr-tran-1.txt", "hr-knee-1.txt"],
    "post_pushing": ["push-a-1-00-0.2.txt", "push-b-1-00-0.2.txt"],
    "post_pushing_gnd": ["push-g-1-00-0.6.txt"],
    "post_current": ["cur-1.txt", "cur-0.txt"],
    "post_tail_noise": ["tn-res-1.txt", "tn-plain-1.txt", "tn-lf-1.txt"],
    "post_phase_noise": ["pn-tail-lf-1.txt", "pn-tail-hf-1.txt", "pn-gate-0.2-0.txt", "pn-tran-1-00-0.2.txt",
                         "pn-pair-noise-1-1.txt", "pn-pair-gm-1.txt", "pn-slope-1-00-0.2.txt"],
}


def run_post(module, folder):
    # the run's deck and cells as an extracted run leaves them (meas.netnames reads them)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(ROOT, "tests", "cases", "netnames", "extracted", name), folder)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", f"meas.{module}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


@pytest.mark.parametrize("module", sorted(POSTS))
def test_missing_tables_fail(module, tmp_path):
    r = run_post(module, tmp_path)
    assert r.returncode != 0
    assert r.stderr.strip()


@pytest.mark.parametrize("module", sorted(POSTS))
def test_garbled_tables_fail(module, tmp_path):
    for name in POSTS[module]:
        (tmp_path / name).write_text(" time v(a)\n 0.0 1.0\n 1e-9 abc\n")
    r = run_post(module, tmp_path)
    assert r.returncode != 0
    row_names = {"swing_mvppd", "f_bottom_ghz", "t90_ns", "vce_margin_mv", "kpush_mhz_v",
                 "idd_ln_ma", "suppression_db", "pn_ln_dbc_hz"}
    assert not [f for f in figures(r.stdout) if f.split(" = ")[0] in row_names]


def write_startup(path, t90_expected):
    """A 2.4 GHz differential sine whose envelope 1 - exp(-t/tau) starts at 0.5 ns."""
    tau = t90_expected / math.log(10.0)
    t = np.arange(0.0, 160e-9, 8e-12)
    env = np.where(t > 0.5e-9, 1.0 - np.exp(-(t - 0.5e-9) / tau), 0.0) * 0.4 + 1e-4
    vd = env * np.sin(2 * math.pi * 2.4e9 * t)
    with open(path, "w") as fh:
        fh.write(" time v(xh.xdut.outp) v(xh.xdut.outn)\n")
        for a, b in zip(t, vd):
            fh.write(f" {a:.10e} {1.2 + b / 2:.10e} {1.2 - b / 2:.10e}\n")


@pytest.mark.parametrize("t90", [12e-9, 30e-9])
def test_startup_known_t90(t90, tmp_path):
    write_startup(tmp_path / "startup.txt", t90)
    r = run_post("post_startup", tmp_path)
    assert r.returncode == 0, r.stderr
    got = float(figures(r.stdout)[-1].split(" = ")[1])
    assert got == pytest.approx(t90 * 1e9, rel=0.03)


def test_knee_known_and_unordered():
    vce = np.linspace(0.05, 1.3, 251)
    ic = 3e-3 * (1.0 - np.exp(-vce / 0.05)) * (1 + 0.01 * vce)
    level = 0.95 * 3e-3 * (1 - math.exp(-20.0)) * 1.01
    expected = vce[np.flatnonzero(ic < level)[-1]]
    assert knee(vce, ic) == pytest.approx(expected, abs=0.006)
    assert knee(vce[::-1], ic[::-1]) == pytest.approx(knee(vce, ic))   # order of the sweep


def test_knee_rejects_short_sweep():
    vce = np.linspace(0.5, 1.3, 50)
    with pytest.raises(MeasError):
        knee(vce, np.full_like(vce, 3e-3))


# ------------------------------------------------------------------ phase_noise: test current

def pair_waves(step_in_pair):
    """A 2.4 GHz oscillation, the coil halves' currents (20 mA differential, 3 mA common)
    and a 60 uA test current from 18 ns, which reaches the pair only if step_in_pair."""
    t = np.arange(0.0, 30e-9, 4e-12)
    w = 2 * math.pi * 2.4e9
    vd = 0.8 * np.sin(w * t)
    i_inj = np.where(t > 18e-9, 60e-6, 0.0)
    i_cm = 3e-3 + (i_inj if step_in_pair else 0.0)
    i_d = 20e-3 * np.cos(w * t)
    return t, vd, -i_cm / 2 + i_d, i_cm / 2 + i_d, i_inj


def test_pair_current_cancels_tank_current():
    t, _, i_l1, i_l2, _ = pair_waves(True)
    i = pair_current(t, i_l1, i_l2)
    assert i[t < 18e-9] == pytest.approx(3e-3, abs=1e-12)


def test_current_step_reaches_pair():
    t, vd, i_l1, i_l2, i_inj = pair_waves(True)
    d_i, i0 = current_step(t, pair_current(t, i_l1, i_l2), i_inj, vd, (11.5e-9, 17.5e-9),
                           (21e-9, 27e-9))
    assert d_i == pytest.approx(60e-6, rel=0.01)
    assert i0 == pytest.approx(3e-3, rel=1e-4)


def test_current_step_that_missed_the_pair_fails():
    t, vd, i_l1, i_l2, i_inj = pair_waves(False)
    with pytest.raises(MeasError, match="did not reach the pair"):
        current_step(t, pair_current(t, i_l1, i_l2), i_inj, vd, (11.5e-9, 17.5e-9),
                     (21e-9, 27e-9))


def test_missing_test_current_fails():
    t, vd, i_l1, i_l2, i_inj = pair_waves(True)
    with pytest.raises(MeasError, match="missing"):
        current_step(t, pair_current(t, i_l1, i_l2), 0 * i_inj, vd, (11.5e-9, 17.5e-9),
                     (21e-9, 27e-9))


# ------------------------------------------------------------------ phase_noise: p-well start

def test_pwell_near_zero_passes():
    t = np.arange(0.0, 18.75e-9, 8e-12)
    pwell_held(t, 0.015 + 0.005 * np.sin(2 * math.pi * 2.4e9 * t), "pn-tran")


def test_pwell_false_operating_point_fails():
    # design note 100: the operating point with the p-well at -8.55 V
    t = np.arange(0.0, 18.75e-9, 8e-12)
    with pytest.raises(MeasError, match="false operating point"):
        pwell_held(t, np.full_like(t, -8.55), "pn-tran")


# ------------------------------------------------------------------ phase_noise: slope fixture

def write_slope(path, caps, amp=1.0, g=1e-4):
    """The slope fixture's table: a 2.4 GHz drive of differential peak amp and, for each name
    in caps, the differential current of capacitance caps[name] with a conductance g beside it."""
    t = np.arange(0.0, 7.001e-9, 2e-12)
    w = 2 * math.pi * 2.4e9
    vd = amp * np.sin(w * t)
    names = list(caps)
    with open(path, "w") as fh:
        fh.write(" time v(slp) v(sln) " + " ".join(names) + "\n")
        for k, a in enumerate(t):
            cur = [caps[n] * amp * w * math.cos(w * a) + g * vd[k] for n in names]
            fh.write(f" {a:.10e} {1.2 + vd[k] / 2:.10e} {1.2 - vd[k] / 2:.10e} "
                     + " ".join(f"{c:.10e}" for c in cur) + "\n")


def test_capacitance_known():
    t = np.arange(0.0, 7.001e-9, 2e-12)
    w = 2 * math.pi * 2.4e9
    vd = 0.9 * np.sin(w * t + 0.3)
    i = 0.25e-12 * 0.9 * w * np.cos(w * t + 0.3) + 2e-4 * vd
    assert capacitance(t, vd, i, (4.5e-9, 7e-9)) == pytest.approx(0.25e-12, rel=1e-4)


@pytest.mark.parametrize("vt, dvt", [("0.2", 0.05), ("1.0", -0.05)])
def test_fixture_slopes_known(vt, dvt, tmp_path):
    # Vtune's copy 2.5 fF over the transient's own step; segment k's copies +-(k + 1) fF over
    # +-20 mV: slopes 2.5e-15 / dvt and (k + 1) 1e-15 / 0.02 F/V.
    caps = {"ib": 250e-15, "iv": 252.5e-15}
    for k in range(3):
        caps[f"iu{k}"] = 250e-15 + (k + 1) * 1e-15
        caps[f"id{k}"] = 250e-15 - (k + 1) * 1e-15
    write_slope(tmp_path / "s.txt", caps)
    dc_vt, dc = fixture_slopes(str(tmp_path / "s.txt"), vt)
    assert dc_vt == pytest.approx(2.5e-15 / dvt, rel=1e-3)
    assert dc == pytest.approx([(k + 1) * 1e-15 / 0.02 for k in range(3)], rel=1e-3)


# ------------------------------------------------------------------ pushing: known answer

def write_push(path, segments, drift=0.0, t_end=39.2e-9):
    """Differential sine whose frequency and supply follow `segments` [(t_start, f, vdd)]
    (phase continuous), its frequency drifting by `drift` Hz/s throughout."""
    t = np.arange(0.0, t_end, 5e-12)
    f = np.zeros_like(t)
    vdd = np.zeros_like(t)
    for t0, fs, vs in segments:
        f[t >= t0] = fs
        vdd[t >= t0] = vs
    f = f + drift * t
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    vd = 0.6 * np.sin(phase)
    with open(path, "w") as fh:
        fh.write(" time v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)\n")
        for a, b, c in zip(t, vd, vdd):
            fh.write(f" {a:.10e} {c + b / 2:.10e} {c - b / 2:.10e} {c:.10e}\n")


@pytest.mark.parametrize("fast, dc, drift", [(20.0, 5.0, 0.0), (5.0, 20.0, 0.0),
                                             (5.0, 2.0, 300e12), (2.0, 5.0, -300e12)])
def test_pushing_known_worst(fast, dc, drift, tmp_path):
    """Fast pushing `fast` MHz/V and DC pushing `dc` MHz/V (the worse must win in either
    order): run a steps 30 mV down from the start, run b starts 30 mV down and steps back. A
    drift of 300 MHz/us common to both runs (1.35 MHz between the reads, 45 MHz/V on one
    step) must cancel."""
    f1, dv, ts = 2.4e9, -0.03, 4.8e-9
    step = [(0.0, f1, 1.2), (ts, f1 + fast * 1e6 * dv, 1.2 + dv)]
    back = [(0.0, f1 + dc * 1e6 * dv, 1.2 + dv), (ts, f1 + (dc - fast) * 1e6 * dv, 1.2)]
    for ln in "10":
        for band in ("00", "01", "10", "11"):
            for vt in ("0.2", "0.6"):
                write_push(tmp_path / f"push-a-{ln}-{band}-{vt}.txt", step, drift, 9.3e-9)
                write_push(tmp_path / f"push-b-{ln}-{band}-{vt}.txt", back, drift, 9.3e-9)
    r = run_post("post_pushing", tmp_path)
    assert r.returncode == 0, r.stderr
    rows = [float(x.split(" = ")[1]) for x in figures(r.stdout)
            if x.startswith("kpush_mhz_v ")]
    assert len(rows) == 8
    assert rows == pytest.approx([max(fast, dc)] * 8, abs=0.5)


def test_pushing_gnd_known(tmp_path):
    """Held to ground: 300 MHz/V on a 30 mV step down."""
    f1, dv = 2.4e9, -0.03
    for ln in "10":
        for band in ("00", "01", "10", "11"):
            write_push(tmp_path / f"push-g-{ln}-{band}-0.6.txt",
                       [(0.0, f1, 1.2), (15.0e-9, f1 + 300e6 * dv, 1.2 + dv)], t_end=21e-9)
    r = run_post("post_pushing_gnd", tmp_path)
    assert r.returncode == 0, r.stderr
    gnd = [float(x.split(" = ")[1]) for x in figures(r.stdout)
           if x.startswith("kpush_gnd_mhz_v ")]
    assert gnd == pytest.approx([300.0] * 8, rel=0.01)


def test_pn_sweep_fails_without_runs(tmp_path):
    r = subprocess.run([sys.executable, "-m", "meas.pn_sweep", str(tmp_path / "ci"),
                        str(tmp_path / "sweep"), "27", "tt"], cwd=ROOT, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode != 0
    assert "Agree" not in r.stdout


# ------------------------------------------------------------------ phase_noise: the pair's gamma

def write_pair(folder, gammas, gms, temp_k=300.15):
    """The pair fixture's tables for mode 1: g_m of both devices and drain noise densities
    that give the factors gammas at 100 MHz."""
    with open(folder / "pn-pair-gm-1.txt", "w") as fh:
        fh.write(" frequency gm1 gm2\n 1e7 %.6e %.6e\n" % tuple(gms))
    for k, (g, gm) in enumerate(zip(gammas, gms), start=1):
        s_id = math.sqrt(4 * K_B * temp_k * g * gm)
        with open(folder / f"pn-pair-noise-1-{k}.txt", "w") as fh:
            fh.write(" frequency onoise_spectrum\n")
            for f in (90e6, 100e6, 110e6):
                fh.write(f" {f:.6e} {s_id:.6e}\n")


@pytest.mark.parametrize("gammas", [(0.92, 0.97), (0.97, 0.92)])
def test_pair_gamma_takes_the_larger(gammas, tmp_path):
    write_pair(tmp_path, gammas, (0.0203, 0.0330))
    assert pair_gamma(str(tmp_path), "1", 300.15) == pytest.approx(0.97, rel=1e-4)


def test_pair_gamma_needs_both_devices(tmp_path):
    write_pair(tmp_path, (0.92, 0.97), (0.0203, 0.0330))
    os.remove(tmp_path / "pn-pair-noise-1-2.txt")
    with pytest.raises(MeasError):
        pair_gamma(str(tmp_path), "1", 300.15)
