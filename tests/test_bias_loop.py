"""Bench bias_loop's measures: Tian's loop gain, margins and enable settling."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas.post_bias_loop import margins, settle, tian
from meas.wave import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = np.logspace(1, 10, 181)


def probes(f, t, ya=1e-5, cb=1e-12):
    """What the deck's two runs read for loop gain t with a g-driven return side."""
    s = 2j * math.pi * f
    yb = 1e-7 + s * cb
    g = t * (ya + yb)
    vb = ya / (ya + g + yb)                 # run 1: v(b) - v(a) = 1 V
    va = vb - 1.0
    ib = yb / (g + ya + yb)                 # run 2: 1 A into a, i_b on into b
    return va, vb, ib


def two_pole(f, a0=1e4, p1=1e3, p2=50e6):
    s = 2j * math.pi * f
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def two_pole_pm(a0=1e4, p1=1e3, p2=50e6):
    fu = np.logspace(3, 10, 200001)
    mag = np.abs(two_pole(fu, a0, p1, p2))
    x = fu[np.argmin(np.abs(mag - 1))]
    return 180 - math.degrees(math.atan(x / p1) + math.atan(x / p2)), x


def test_tian_returns_the_loop_gain():
    t = two_pole(F)
    assert np.allclose(tian(*probes(F, t)), t, rtol=1e-9)


@pytest.mark.parametrize("p2", [20e6, 200e6])
def test_margins_known(p2):
    pm, fu = two_pole_pm(p2=p2)
    got_pm, got_fu, g0, _ = margins(F, tian(*probes(F, two_pole(F, p2=p2))))
    assert got_pm == pytest.approx(pm, abs=0.5)
    assert got_fu == pytest.approx(fu, rel=0.02)
    assert g0 == pytest.approx(80.0, abs=0.01)


def bumped(f, dip1, dip2):
    """Loop gain with two downward unity crossings (near 1 MHz, and after a bump near
    100 MHz) whose phase dips by dip1 and dip2 degrees about them."""
    x = np.log10(f)
    mag = 1e3 / np.abs(1 + 1j * f / 1e3) * (1 + 120 * np.exp(-((x - 8) / 0.15) ** 2))
    ph = (-np.degrees(np.arctan(f / 1e3)) - dip1 * np.exp(-((x - 6) / 0.5) ** 2)
          - dip2 * np.exp(-((x - 8.1) / 0.5) ** 2))
    return mag * np.exp(1j * np.radians(ph))


def crossing_pms(f, t):
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    k = np.flatnonzero((mag[:-1] > 1) & (mag[1:] <= 1))
    return 180 + ph[k]


@pytest.mark.parametrize("dips", [(10.0, 50.0), (50.0, 10.0)])
def test_margins_worst_of_two_crossings(dips):
    dense = np.logspace(1, 10, 900001)
    ref = crossing_pms(dense, bumped(dense, *dips))
    assert ref.size == 2 and abs(ref[0] - ref[1]) > 20     # unequal, in both orders
    got, _, _, _ = margins(F, bumped(F, *dips))
    assert got == pytest.approx(min(ref), abs=1.0)


def test_margins_negative_at_dc():
    """Negative DC loop gain: read from -180 degrees; a plain positive-feedback two-pole loop
    has no margin, and a right-half-plane pole loop (-A0 (1 - s/z)/(1 + s/p)...) keeps its."""
    pm, _, _, p0 = margins(F, -two_pole(F))
    assert p0 == pytest.approx(-180.0, abs=1.0) and pm < 0
    s = 2j * math.pi * F
    rhp = -1e4 / (1 - s / (2 * math.pi * 1e3)) / (1 + s / (2 * math.pi * 50e6))
    pm, _, _, p0 = margins(F, rhp)
    assert p0 == pytest.approx(-180.0, abs=1.0)
    assert pm == pytest.approx(two_pole_pm(p2=50e6)[0], abs=0.5)


def test_margins_modulo_360():
    """A lag of 200 degrees between two points, which unwrap takes as a lead of 160: the
    margin is read modulo 360, so it comes out 200 degrees less, not 160 more."""
    t = two_pole(F)
    pm0 = margins(F, t)[0]
    lag = np.where(F > 8.5e4, np.exp(-1j * np.radians(200.0)), 1.0)
    assert margins(F, t * lag)[0] == pytest.approx(pm0 - 200.0, abs=1e-6)
    back = np.where(F > 9.5e4, np.exp(1j * np.radians(200.0)), 1.0)
    assert margins(F, t * lag * back)[0] == pytest.approx(pm0, abs=1e-6)


def test_margins_refuses_quadrature_start():
    with pytest.raises(MeasError):
        margins(F, 1j * two_pole(F))


def test_margins_refuses_no_crossing():
    with pytest.raises(MeasError):
        margins(F, 0.5 * two_pole(F, a0=1.0))
    with pytest.raises(MeasError):
        margins(F[:60], two_pole(F[:60]))


def current(t, i0, tau, ten=1e-6, up=True):
    x = np.clip(t - ten, 0, None)
    return i0 * (1 - np.exp(-x / tau)) if up else i0 * (1 + 0.5 * np.exp(-x / tau))


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("tau", [1e-6, 3e-6])
def test_settle_known(tau, up):
    t = np.linspace(0, 45e-6, 4501)
    want = tau * math.log(100 if up else 50)
    assert settle(t, current(t, 3e-3, tau, up=up), 1e-6) == pytest.approx(want, rel=0.01)


def test_settle_refuses_short_record():
    t = np.linspace(0, 12e-6, 1201)
    with pytest.raises(MeasError):
        settle(t, current(t, 3e-3, 3e-6), 1e-6)


def write_ac(path, f, t):
    va, vb, ib = probes(f, t)
    with open(path, "w") as fh:
        fh.write(" frequency va va vb vb ib ib\n")
        for row in zip(f, va, vb, ib):
            fh.write(" %.10e" % row[0] + "".join(" %.10e %.10e" % (z.real, z.imag) for z in row[1:]) + "\n")


def write_tran(path, tau):
    t = np.linspace(0, 45e-6, 2251)
    with open(path, "w") as fh:
        fh.write(" time ie\n")
        for a, b in zip(t, current(t, 3e-3, tau)):
            fh.write(f" {a:.10e} {b:.10e}\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.post_bias_loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_known(tmp_path):
    for ln, p2 in (("1", 20e6), ("0", 200e6)):
        write_ac(tmp_path / f"bl-ac-{ln}.txt", F, two_pole(F, p2=p2))
        write_tran(tmp_path / f"bl-tran-{ln}.txt", 2e-6)
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    got = [float(x.split(" = ")[1]) for x in r.stdout.splitlines() if x.startswith("phase_margin_deg")]
    assert got == pytest.approx([two_pole_pm(p2=20e6)[0], two_pole_pm(p2=200e6)[0]], abs=0.5)
    assert "settle_1pct_lp_us = 9.2" in r.stdout


def test_post_missing_and_garbled(tmp_path):
    write_ac(tmp_path / "bl-ac-1.txt", F, two_pole(F))
    write_tran(tmp_path / "bl-tran-1.txt", 2e-6)
    r = run_post(tmp_path)                                   # LP tables missing
    assert r.returncode != 0 and "phase_margin_deg" not in r.stdout
    write_ac(tmp_path / "bl-ac-0.txt", F, two_pole(F))
    (tmp_path / "bl-tran-0.txt").write_text(" time ie\n 0 1e-3\n 1e-6 x\n")
    r = run_post(tmp_path)
    assert r.returncode != 0 and "phase_margin_deg" not in r.stdout


# ---------------------------------------------------------------- the probe in the netlist
from meas.bias_loop import BenchError, flatten, insert_probe  # noqa: E402

SCHEMATIC = """.subckt bias IREF LN EN VB VBN VDD VSS VSSR
XMPX PX GP VDD VDD sg13_lv_pmos w=480u l=2u ng=48
XMPF VSS X Y Y sg13_lv_pmos w=20u l=0.5u ng=2 as=3.4p ad=3p ps=22.8u pd=10.6u
XMXD X ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
.subckt tail CS E VB EN VDD VSS
XM9 CS X VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tail
"""


def follower_lines(text):
    return [ln.split() for ln in text.splitlines() if ln.split()[4:5] in (["Y"], ["y"])
            and ln.split()[5:6] == ["sg13_lv_pmos"]]


def test_probe_in_the_schematic():
    out, n = insert_probe(SCHEMATIC)
    assert n == 1
    f = follower_lines(out)
    assert [x[2] for x in f] == ["XG"]
    body = out[:out.index(".ends bias")]
    assert body.rstrip().endswith("VLP XG X 0")
    assert "XMXD X ENB" in out and "XM9 CS X VSS" in out      # drains and other cells kept


def test_probe_leaves_the_x_capacitor():
    text = SCHEMATIC.replace("XMXD X ENB VSS VSS", "XMCX VSS X VSS VSS sg13_lv_pmos w=500u l=5u ng=50\nXMXD X ENB VSS VSS")
    out, n = insert_probe(text)
    assert n == 1 and "XMCX VSS X VSS VSS" in out and [x[2] for x in follower_lines(out)] == ["XG"]


def test_probe_in_the_extraction(cases, tmp_path):
    text = flatten(cases / "bias_follower_cut.spice")
    out, n = insert_probe(text)
    assert n == 2
    assert [x[2] for x in follower_lines(out)] == ["XG", "XG"]
    assert "VLP XG x 0" in out
    assert "X391 x enb VSS VSS" in out and "C12 x VSS 1.2f" in out


def test_flatten_follows_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "bias.spice").write_text(SCHEMATIC)
    (tmp_path / "cells.spice").write_text('* cells\n.include "sub/bias.spice"\n')
    out, n = insert_probe(flatten(tmp_path / "cells.spice"))
    assert n == 1 and "VLP XG X 0" in out


@pytest.mark.parametrize("broken", [
    SCHEMATIC.replace("XMPF VSS X Y Y", "XMPF VSS XF Y Y"),               # no follower
    SCHEMATIC.replace("XMXD X ENB", "XMXD Y X"),                         # another gate on X
    SCHEMATIC.replace("XMPF VSS X Y Y", "XMPF VSS X Y VDD"),             # body not on Y
    SCHEMATIC.replace("XMPX PX GP", "XMPX XG GP"),                       # a net XG already
    SCHEMATIC.replace(".subckt bias", ".subckt biasx"),                  # no bias block
    SCHEMATIC + SCHEMATIC.split(".subckt tail")[0],                      # two bias blocks
    SCHEMATIC.replace(".ends bias", ""),                                 # no .ends
])
def test_probe_refused(broken):
    with pytest.raises(BenchError):
        insert_probe(broken)


def test_flatten_missing_include(tmp_path):
    (tmp_path / "cells.spice").write_text(".include missing.spice\n")
    with pytest.raises(BenchError):
        flatten(tmp_path / "cells.spice")
