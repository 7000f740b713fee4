"""The benches' post scripts: a missing or garbled table makes each exit non-zero with no
figure printed (design review DR-8), and two of them give a known answer on synthetic input."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas.post_headroom import knee
from meas.wave import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POSTS = {
    "post_osc": ["osc-1.txt", "osc-0.txt"],
    "post_tuning": ["tun-1-00-0.2.txt"],
    "post_startup": ["startup.txt"],
    "post_headroom": ["hr-tran-1.txt", "hr-knee-1.txt"],
    "post_pushing": ["push-fast-1-00.txt", "push-dc-1-00.txt"],
    "post_current": ["cur-1.txt", "cur-0.txt"],
    "post_tail_noise": ["tn-res-1.txt", "tn-plain-1.txt", "tn-lf-1.txt"],
    "post_phase_noise": ["pn-tail-lf-1.txt", "pn-tail-hf-1.txt"],
}


def run_post(module, folder):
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
