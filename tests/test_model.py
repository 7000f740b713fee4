"""Tests of meas.model and the transistor reads of meas.model_bench.

Signals are synthetic with known answers, on uneven time steps as ngspice writes them."""

import math

import numpy as np
import pytest

from meas import model_bench
from meas.model import (curve, error_pct, fit_curve, phase_error_cycles, pushing,
                        spectrum_db, spur_dbc)
from meas.wave import MeasError, TableError, frequency

F0 = 2.44e9


def uneven_time(t0, t1, step=8e-12, seed=3):
    rng = np.random.default_rng(seed)
    n = int((t1 - t0) / step)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, n))))
    return t0 + t * ((t1 - t0) / t[-1])


# ------------------------------------------------------------------ tuning fit

def test_fit_recovers_a_cubic_and_curve_matches_it():
    c = [2.4e9, -2.6e8, 4e7, 3e7]
    vt = np.array([1.1, 0.8, 0.4, 0.1])
    got = fit_curve(vt, curve(c, vt))
    assert np.allclose(got, c, rtol=1e-6)
    # a compare point between fit points: the model's Horner form
    assert curve(c, 0.2) == pytest.approx(2.4e9 - 2.6e8 * -0.4 + 4e7 * 0.16 + 3e7 * -0.064)


def test_fit_refuses_too_few_points():
    with pytest.raises(MeasError):
        fit_curve([0.1, 0.4, 0.8], [2.4e9, 2.3e9, 2.2e9])
    with pytest.raises(MeasError):
        fit_curve([0.1, 0.4, 0.8, float("nan")], [2.4e9, 2.3e9, 2.2e9, 2.1e9])


def test_error_pct_is_relative_to_the_reference():
    assert error_pct(2.43e9, 2.4e9) == pytest.approx(1.25)
    assert error_pct(2.37e9, 2.4e9) == pytest.approx(1.25)
    with pytest.raises(MeasError):
        error_pct(2.4e9, 0.0)


# ------------------------------------------------------------------ frequency and pushing

def stepped_sine(f_a, f_b, v_a, v_b, t_step=5e-9, t_end=10e-9):
    t = uneven_time(0, t_end)
    phase = np.where(t < t_step, f_a * t, f_a * t_step + f_b * (t - t_step))
    v = 0.8 * np.sin(2 * np.pi * phase)
    vdd = np.where(t < t_step, v_a, v_b)
    return t, v, vdd


def test_frequency_of_a_synthetic_sine():
    t, v, _ = stepped_sine(F0, F0, 1.2, 1.2)
    assert frequency(t, v, 1e-9, 3.5e-9, min_cycles=4) == pytest.approx(F0, rel=2e-4)


@pytest.mark.parametrize("df, dv", [(0.9e6, -0.03), (-0.9e6, -0.03), (0.9e6, 0.03)])
def test_pushing_sign_and_size(df, dv):
    t, v, vdd = stepped_sine(F0, F0 + df, 1.2, 1.2 + dv)
    k = pushing(t, v, vdd, (1.5e-9, 4.5e-9), (6e-9, 9e-9))
    assert k == pytest.approx(df / dv, rel=0.05)


def test_pushing_without_a_supply_step_fails():
    t, v, vdd = stepped_sine(F0, F0 + 1e6, 1.2, 1.205)
    with pytest.raises(MeasError):
        pushing(t, v, vdd, (1.5e-9, 4.5e-9), (6e-9, 9e-9))


def test_pushing_window_outside_the_record_fails():
    t, v, vdd = stepped_sine(F0, F0, 1.2, 1.17)
    with pytest.raises(MeasError):
        pushing(t, v, vdd, (1.5e-9, 4.5e-9), (9e-9, 12e-9))


# ------------------------------------------------------------------ phase

def test_phase_error_of_an_offset_sine():
    f = 2.4e9
    t = uneven_time(0, 200e-9, step=5e-12)
    v = np.sin(2 * np.pi * (f * t + 0.01))
    assert phase_error_cycles(t, v, f) == pytest.approx(0.01, abs=2e-4)
    assert phase_error_cycles(t, np.sin(2 * np.pi * f * t), f) < 2e-4


def test_phase_error_sees_a_frequency_error():
    # 10 ppm over 480 cycles is 4.8e-3 cycle at the end
    f = 2.4e9
    t = uneven_time(0, 200e-9, step=5e-12)
    v = np.sin(2 * np.pi * f * (1 + 1e-5) * t)
    assert phase_error_cycles(t, v, f) == pytest.approx(4.8e-3, rel=0.05)


def test_phase_error_too_short_fails():
    t = uneven_time(0, 10e-9, step=5e-12)
    with pytest.raises(MeasError):
        phase_error_cycles(t, np.sin(2 * np.pi * 2.4e9 * t), 2.4e9)


# ------------------------------------------------------------------ spur

def fm_sine(beta, fm=50e6, f0=2.4e9):
    t = uneven_time(0, 1.1e-6, step=5e-12, seed=5)
    return t, np.sin(2 * np.pi * f0 * t + beta * np.sin(2 * np.pi * fm * t))


@pytest.mark.parametrize("level_db", [-40.0, -55.0])
def test_spur_of_a_known_sideband(level_db):
    # small-index FM: each first sideband is beta / 2 of the carrier
    beta = 2 * 10 ** (level_db / 20)
    t, v = fm_sine(beta)
    freq, p = spectrum_db(t, v, 0.1e-6, 1.1e-6, 25e-12)
    spur, f0, fs = spur_dbc(freq, p)
    assert spur == pytest.approx(level_db, abs=0.3)
    assert f0 == pytest.approx(2.4e9, abs=2e6)
    assert abs(fs - f0) == pytest.approx(50e6, abs=2e6)


def test_spur_of_a_clean_sine_is_low():
    t, v = fm_sine(0.0)
    freq, p = spectrum_db(t, v, 0.1e-6, 1.1e-6, 25e-12)
    assert spur_dbc(freq, p)[0] < -90


def test_spectrum_refuses_a_window_outside_the_record():
    t, v = fm_sine(0.01)
    with pytest.raises(MeasError):
        spectrum_db(t, v, 0.1e-6, 1.2e-6, 25e-12)


# ------------------------------------------------------------------ transistor tables

def test_missing_transistor_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(TableError):
        model_bench.measure_transistor(str(tmp_path / "tr-1-11.txt"))


def test_garbled_transistor_table_fails(cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(TableError, match="not a number"):
        model_bench.measure_transistor(str(cases / "model_tr_garbled.dat"))


POINT_EDGES = [0.0, 4.6e-9, 8.5e-9, 12.4e-9, 16.3e-9, 20.2e-9, 24.1e-9]   # Vtune steps of the deck


def test_transistor_table_read_back(wrdata, monkeypatch):
    """A synthetic run in the deck's timeline: each point's frequency and the pushing."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = uneven_time(0, model_bench.PUSH_AFTER[1], step=8e-12)
    vt = np.full_like(t, model_bench.POINTS[0][0])
    f = np.full_like(t, 0.0)
    for k, (v_k, t0, t1, _) in enumerate(model_bench.POINTS):
        start = POINT_EDGES[k]
        vt[t >= start] = v_k
    f = 2.4e9 - 3e8 * (vt - 0.6)
    vdd = np.full_like(t, 1.2)
    vdd[t >= model_bench.PUSH_BEFORE[1] + 1e-9] = 1.17
    f = f + 25e6 * (vdd - 1.2)          # 25 MHz/V
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    vd = 0.9 * np.sin(2 * np.pi * phase)
    path = wrdata("tr-1-11.txt", {"time": t, "v(xh.xdut.outp)": 1.2 + vd / 2,
                                 "v(xh.xdut.outn)": 1.2 - vd / 2, "v(vdd)": vdd,
                                 "v(xh.vtune)": vdd - 1.2 + vt})
    pts, kf = model_bench.measure_transistor(str(path))
    for p, (_, t0, t1, _) in zip(pts, model_bench.POINTS):
        sel = (t >= t0) & (t <= t1)
        assert p["f"] == pytest.approx(np.mean(f[sel]), rel=5e-5)
        assert p["amp"] == pytest.approx(0.9, rel=0.01)
    assert kf == pytest.approx(25e6, rel=0.1)
    assert math.isfinite(kf)
