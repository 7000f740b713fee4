"""Bench off's post script: known currents, a run that still settles, and missing or garbled
input, which must fail with no figure printed."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "* run at tt, 1.2 V, 27 C\n.option seed=1 rshunt=1e12\n.temp 27\n"


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, "-m", "meas.post_off"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    vals = {}
    for line in p.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            vals[k] = float(v)
    return p.returncode, vals, p.stderr


def table(path, idd, vvs=0.0, vvar=0.0, ramp=0.0):
    """A 40 us run at 200 ns steps: i(vdd) = -idd (VDD supplying), plus ramp A over the run."""
    t = np.arange(0.0, 40.0001e-6, 200e-9)
    i = -(idd + ramp * t / 40e-6)
    with open(path, "w") as fh:
        fh.write(" time            i(vdd)          v(xh.vvs)       v(xh.vvar)\n")
        for a, b in zip(t, i):
            fh.write(f" {a:.8e}  {b:.8e}  {vvs:.8e}  {vvar:.8e} \n")


def folder(tmp_path, deck=DECK, **over):
    runs = dict(off1=dict(idd=50e-9), off2=dict(idd=1.05e-6, vvar=0.01),
                off3=dict(idd=49.75e-9))
    runs.update(over)
    for k in (1, 2, 3):
        if runs[f"off{k}"] is not None:
            table(tmp_path / f"off-{k}.txt", **runs[f"off{k}"])
    if deck is not None:
        (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def test_known_currents(tmp_path):
    rc, v, err = run_post(folder(tmp_path))
    assert rc == 0, err
    assert v["idd_off_ua"] == pytest.approx(0.050, rel=1e-3)
    # 2 x (50 - 49.75) nA
    assert v["rshunt_ua"] == pytest.approx(0.0005, rel=1e-3)
    assert v["idd_vvar_held_ua"] == pytest.approx(1.05, rel=1e-3)
    # 10 mV across the 10 kohm source resistance, into the source
    assert v["ladder_ua"] == pytest.approx(1.0, rel=1e-3)


def test_runs_taken_in_their_order(tmp_path):
    # run 3 (twice the rshunt) draws less; the other order would give a negative share
    rc, v, err = run_post(folder(tmp_path, off1=dict(idd=49.75e-9), off3=dict(idd=50e-9)))
    assert rc == 0, err
    assert v["rshunt_ua"] == pytest.approx(-0.0005, rel=1e-3)


def test_unsettled_run_fails(tmp_path):
    rc, v, err = run_post(folder(tmp_path, off1=dict(idd=50e-9, ramp=10e-9)))
    assert rc != 0
    assert "not settled" in err
    assert "idd_off_ua" not in v


@pytest.mark.parametrize("missing", ["off1", "off2", "off3"])
def test_missing_table_fails(tmp_path, missing):
    rc, v, err = run_post(folder(tmp_path, **{missing: None}))
    assert rc != 0 and err.strip()
    assert not v


def test_garbled_table_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "off-2.txt").write_text(" time i(vdd) v(xh.vvs) v(xh.vvar)\n 0 1 0 0\n 1e-6 abc 0 0\n")
    rc, v, err = run_post(tmp_path)
    assert rc != 0
    assert not v


@pytest.mark.parametrize("deck", [None, "* no option line\n",
                                  ".option seed=1 rshunt=1e13\n",
                                  ".option rshunt=1e12\n.options rshunt=2e12\n"])
def test_rshunt_other_than_assumed_fails(tmp_path, deck):
    rc, v, err = run_post(folder(tmp_path, deck=deck))
    assert rc != 0 and err.strip()
    assert not v
