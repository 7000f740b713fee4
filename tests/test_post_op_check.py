"""Bench op_check's post script: one operating point reached two ways passes with known
figures; two different points, or a sweep that stops short of the corner's supply, fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLS = "l.xh.xdut.xle.le#branch v(xh.xdut.vb) v(xh.xdut.xt.x21.t)"


def write(folder, i_dc, i_op, i_set, vdd=1.2, v_end=None, vb=0.9727, dt=1.66):
    v = np.append(np.arange(0.0, (v_end or vdd) - 0.005, 0.01), v_end or vdd)
    t = np.linspace(0.0, 35e-9, 701)
    for ln, scale in (("1", 1.0), ("0", 0.5)):
        with open(folder / f"opc-dc-{ln}.txt", "w") as fh:
            fh.write(f" v-sweep {COLS}\n")
            for x in v:
                fh.write(f" {x:.10e} {scale * i_dc * x / vdd:.10e} {vb * x / vdd:.10e} {dt * x / vdd:.10e}\n")
        with open(folder / f"opc-tran-{ln}.txt", "w") as fh:
            fh.write(f" time {COLS}\n")
            for x in t:
                i = scale * (i_op if x == 0.0 else i_set)
                fh.write(f" {x:.10e} {i:.10e} {vb:.10e} {dt:.10e}\n")


def run_post(folder, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    p = subprocess.run([sys.executable, "-m", "meas.post_op_check"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    vals = dict((k, float(v)) for k, v in
                (line.split(" = ") for line in p.stdout.splitlines() if " = " in line))
    return p.returncode, vals, p.stderr


def test_one_point_known(tmp_path):
    write(tmp_path, 2.9708e-3, 2.97085e-3, 2.9762e-3)
    rc, vals, err = run_post(tmp_path)
    assert rc == 0, err
    assert vals["itail_op_ln_ma"] == pytest.approx(2.97085)
    assert vals["itail_sweep_lp_ma"] == pytest.approx(1.4854)
    assert vals["op_sweep_diff_ln_ppm"] == pytest.approx(16.8, abs=0.1)
    assert vals["settled_vs_op_ln_pct"] == pytest.approx(0.1801, abs=1e-3)
    assert vals["vb_diff_lp_uv"] == pytest.approx(0.0, abs=1e-3)


def test_two_points_fail(tmp_path):
    write(tmp_path, 2.9708e-3, 2.80e-3, 2.9762e-3)
    rc, _, err = run_post(tmp_path)
    assert rc != 0
    assert "another point" in err


def test_sweep_short_of_supply_fails(tmp_path):
    write(tmp_path, 2.9708e-3, 2.9708e-3, 2.9762e-3, v_end=1.1)
    rc, vals, err = run_post(tmp_path)
    assert rc != 0
    assert "not the corner's" in err
    assert not vals
