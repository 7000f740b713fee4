"""Tests of meas.noise: tail-noise suppression and the phase-noise contributors,
against numbers computed by hand (each written out beside its test)."""

import math

import numpy as np
import pytest

from meas.noise import (K_B, TAIL_2F0_GAIN, ampm_dbc_hz, channel_gamma, excess_factor,
                        fm_dbc_hz, gate_bias_dbc_hz, gate_bias_noise, kelvin, segment_slopes,
                        suppression_db, tail_2f0_dbc_hz, tail_lf_dbc_hz, tank_dbc_hz,
                        total_dbc_hz, varactor_bias_dbc_hz)
from meas.wave import MeasError

# One operating point used throughout: f0 = 2.44 GHz, f_m = 1 MHz, loaded Q = 10,
# differential R_p = 400 ohm, differential peak A = 0.6 V, T = 300 K.
# (f0 / (2 Q f_m))^2 = (2.44e9 / 2e7)^2 = 122^2 = 14884.
OP = dict(f_m=1e6, f0=2.44e9, q=10.0, r_p=400.0, amp=0.6)


# ------------------------------------------------------------------ suppression

BAND = (4.70e9, 5.06e9)


def grid_and_ratio(slope_db):
    """A .noise grid (20 points a decade from 4 to 6 GHz, none on the band edges) with
    20 log10(plain / resonant) = 12 + slope_db * log10(f / 4.70e9) / log10(5.06 / 4.70):
    12 dB at 4.70 GHz, 12 + slope_db at 5.06 GHz, linear in log f."""
    f = np.logspace(math.log10(4e9), math.log10(6e9), 80)
    assert not np.isin(BAND, f).any()
    ratio_db = 12 + slope_db * np.log10(f / BAND[0]) / math.log10(BAND[1] / BAND[0])
    plain = np.full_like(f, 30e-12)                   # A/rtHz
    resonant = plain / 10 ** (ratio_db / 20)
    return f, plain, resonant


def test_suppression_least_at_low_edge():
    f, plain, res = grid_and_ratio(+5.0)      # rises with f: least is 12 dB at 4.70 GHz
    assert suppression_db(f, plain, res, *BAND) == pytest.approx(12.0, abs=1e-9)


def test_suppression_least_at_high_edge():
    f, plain, res = grid_and_ratio(-5.0)      # falls with f: least is 7 dB at 5.06 GHz
    assert suppression_db(f, plain, res, *BAND) == pytest.approx(7.0, abs=1e-9)


def test_suppression_least_inside_the_band():
    # A dip to 9 dB on the grid point nearest 4.9 GHz, 12 dB elsewhere.
    f, plain, res = grid_and_ratio(0.0)
    k = int(np.argmin(abs(f - 4.9e9)))
    res[k] = plain[k] / 10 ** (9 / 20)
    assert suppression_db(f, plain, res, *BAND) == pytest.approx(9.0, abs=1e-9)


def test_suppression_is_an_amplitude_ratio_with_sign():
    # Densities 10x apart are 20 dB (not 10); swapping the two reads -20 dB.
    f = np.array([4e9, 5e9, 6e9])
    a, b = np.full(3, 1e-10), np.full(3, 1e-11)
    assert suppression_db(f, a, b, *BAND) == pytest.approx(20.0)
    assert suppression_db(f, b, a, *BAND) == pytest.approx(-20.0)


@pytest.mark.parametrize("change, words", [
    (dict(f_hi=6.5e9), "does not cover"),
    (dict(f_lo=3.9e9), "does not cover"),
    (dict(f_lo=5.0e9, f_hi=4.8e9), "empty band"),
    (dict(zero=True), "not positive"),
    (dict(nan=True), "not positive and finite"),
    (dict(short=True), "equal length"),
    (dict(cplx=True), "complex"),
])
def test_suppression_rejects_bad_input(change, words):
    f, plain, res = grid_and_ratio(1.0)
    if change.get("zero"):
        res[3] = 0.0
    if change.get("nan"):
        plain[5] = np.nan
    if change.get("short"):
        res = res[:-1]
    if change.get("cplx"):
        res = res + 0j
    with pytest.raises(MeasError, match=words):
        suppression_db(f, plain, res, change.get("f_lo", BAND[0]), change.get("f_hi", BAND[1]))


# ------------------------------------------------------------------ tank

def test_tank_loss_noise_by_hand():
    # F = 1 + gamma = 2 (gamma = 1).
    # 4 F k T R_p / A^2 = 4 * 2 * 1.380649e-23 * 300 * 400 / 0.36 = 3.68173e-17 /Hz
    # times 14884 = 5.47989e-13 -> 10 log10 = -122.612 dBc/Hz.
    assert tank_dbc_hz(**OP, gamma=1.0, temp_k=300.0) == pytest.approx(-122.612, abs=1e-3)


def test_tank_conventions_move_by_known_steps():
    base = tank_dbc_hz(**OP, gamma=1.0, temp_k=300.0)
    # A single-ended amplitude (A/2) read as differential would be 6.02 dB worse; an rms
    # amplitude (A/sqrt 2), 3.01 dB; half the offset, 6.02 dB; twice the Q, 6.02 dB better.
    assert tank_dbc_hz(**{**OP, "amp": 0.3}, gamma=1.0, temp_k=300.0) - base == pytest.approx(6.0206, abs=1e-4)
    assert tank_dbc_hz(**{**OP, "amp": 0.6 / math.sqrt(2)}, gamma=1.0, temp_k=300.0) - base == pytest.approx(3.0103, abs=1e-4)
    assert tank_dbc_hz(**{**OP, "f_m": 0.5e6}, gamma=1.0, temp_k=300.0) - base == pytest.approx(6.0206, abs=1e-4)
    assert tank_dbc_hz(**{**OP, "q": 20.0}, gamma=1.0, temp_k=300.0) - base == pytest.approx(-6.0206, abs=1e-4)
    # F from 2 to 3 (gamma 1 to 2): 10 log10(3/2) = 1.761 dB.
    assert tank_dbc_hz(**OP, gamma=2.0, temp_k=300.0) - base == pytest.approx(1.7609, abs=1e-4)


def test_excess_factor_of_the_pair():
    # Current-limited amplitude (2/pi) I R_p = (2/pi) 3 mA 400 ohm = 0.76394 V: F = 1 + gamma.
    a_cl = 2 / math.pi * 3e-3 * 400
    assert excess_factor(1.5) == pytest.approx(2.5)
    assert excess_factor(1.5, i_tail=3e-3, r_p=400, amp=a_cl) == pytest.approx(2.5)
    # At half that amplitude the pair's term doubles: 1 + 2 gamma = 4.
    assert excess_factor(1.5, i_tail=3e-3, r_p=400, amp=a_cl / 2) == pytest.approx(4.0)
    with pytest.raises(MeasError, match="r_p and amp"):
        excess_factor(1.5, i_tail=3e-3)


def test_pair_steers_two_over_pi_of_its_current_differentially():
    # The amplitude convention behind excess_factor: a pair steering I fully sends
    # (I/2) s(t) into the differential tank, s = +-1; its fundamental is (4/pi)(I/2).
    n = 4096
    t = np.arange(n) / n
    s = np.sign(np.cos(2 * np.pi * 8 * t + 1e-9))
    fund = 2 * abs(np.fft.rfft(0.5 * s)[8]) / n       # per unit of I
    assert fund == pytest.approx(2 / math.pi, rel=1e-3)


# ------------------------------------------------------------------ amplitude to phase

def test_ampm_by_hand():
    # The tank's loss alone at K_I = -49.9 GHz/A, R_p = 556 ohm, 27 C (300.15 K):
    # i_n^2 = 4 k T / R_p = 4 * 1.380649e-23 * 300.15 / 556 = 2.98128e-23 A^2/Hz;
    # s_f^2 = K_I^2 (pi/2)^2 2 i_n^2 = 2.49001e21 * 2.467401 * 5.96256e-23 = 0.366331 Hz^2/Hz;
    # L = s_f^2 / (2 f_m^2) = 1.83166e-13 -> -127.372 dBc/Hz.
    i_n = math.sqrt(4 * K_B * 300.15 / 556.0)
    assert ampm_dbc_hz(1e6, -49.9e9, i_n) == pytest.approx(-127.372, abs=2e-3)
    assert ampm_dbc_hz(1e6, 49.9e9, i_n) == pytest.approx(-127.372, abs=2e-3)


def test_ampm_moves_by_known_steps():
    base = ampm_dbc_hz(1e6, 50e9, 1e-11)
    # twice the current pushing or twice the noise current: 6.02 dB; twice the offset: -6.02
    assert ampm_dbc_hz(1e6, 100e9, 1e-11) - base == pytest.approx(6.0206, abs=1e-4)
    assert ampm_dbc_hz(1e6, 50e9, 2e-11) - base == pytest.approx(6.0206, abs=1e-4)
    assert ampm_dbc_hz(2e6, 50e9, 1e-11) - base == pytest.approx(-6.0206, abs=1e-4)
    # against the low-frequency tail term of the same density: (pi/2)^2 * 2 = 4.935, 6.933 dB more
    assert base - tail_lf_dbc_hz(1e6, 50e9, 1e-11) == pytest.approx(6.9327, abs=1e-4)


def test_channel_gamma_by_hand():
    # One pair device at 3 mA, tt, 27 C (the bench's fixture): s_id = 23.038 pA/rtHz at
    # 100 MHz, g_m = 33.03 mS: gamma = 5.30753e-22 / (4 * 1.380649e-23 * 300.15 * 0.0330297)
    # = 5.30753e-22 / 5.47496e-22 = 0.96942.
    assert channel_gamma(2.30380768e-11, 0.0330296671, 300.15) == pytest.approx(0.96942, abs=1e-4)
    # a density twice as large is four times the factor; twice the g_m, half
    assert channel_gamma(2e-11, 0.02, 300.0) / channel_gamma(1e-11, 0.02, 300.0) == pytest.approx(4.0)
    assert channel_gamma(1e-11, 0.04, 300.0) / channel_gamma(1e-11, 0.02, 300.0) == pytest.approx(0.5)


@pytest.mark.parametrize("call, words", [
    (lambda: ampm_dbc_hz(1e6, 0.0, 1e-11), "k_i .* zero"),
    (lambda: ampm_dbc_hz(1e6, 50e9, -1e-11), "i_n .* positive"),
    (lambda: ampm_dbc_hz(1e6, 50e9, float("nan")), "i_n .* nan"),
    (lambda: channel_gamma(1e-11, 0.0, 300.0), "g_m .* positive"),
    (lambda: channel_gamma(float("inf"), 0.02, 300.0), "s_id .* inf"),
])
def test_ampm_and_gamma_reject_bad_input(call, words):
    with pytest.raises(MeasError, match=words):
        call()


# ------------------------------------------------------------------ tail near 2 f0

def test_tail_2f0_by_hand():
    # (4/(3 pi))^2 = 0.180127; (i_n R_p / A)^2 = (10e-12 * 400 / 0.6)^2 = 4.44444e-17;
    # product 8.00562e-18, times 14884 = 1.19156e-13 -> -129.239 dBc/Hz.
    assert tail_2f0_dbc_hz(**OP, i_n=10e-12) == pytest.approx(-129.239, abs=1e-3)


def test_tail_2f0_current_limited_form():
    # With A = (2/pi) I R_p: L = (4/9) (i_n / I)^2 * 14884; I = 3 mA, i_n = 10 pA/rtHz:
    # (4/9) * (1e-11 / 3e-3)^2 * 14884 = 7.35012e-14 -> -131.337 dBc/Hz.
    op = {**OP, "amp": 2 / math.pi * 3e-3 * 400}
    assert tail_2f0_dbc_hz(**op, i_n=10e-12) == pytest.approx(-131.337, abs=1e-3)


@pytest.mark.parametrize("theta", [0.0, 0.9, 2.5])
def test_tail_2f0_gain_from_square_wave_mixing(theta):
    # A tail noise tone a cos(2 pi (2 f0 + d) t + theta), steered by the pair as
    # (a cos(...)) s(t) / 2 with s = sign(cos 2 pi f0 t). Its sidebands U at f0 + d and
    # L at f0 - d have a quadrature (phase) part of amplitude |U - conj(L)|, which must
    # be TAIL_2F0_GAIN * a = 4/(3 pi) a whatever theta is; the in-phase part
    # |U + conj(L)| is 2/(3 pi) a.
    n, k0, d, a = 1 << 16, 64, 1, 1.0
    t = np.arange(n) / n
    s = np.sign(np.cos(2 * np.pi * k0 * t + 1e-9))
    i = a * np.cos(2 * np.pi * (2 * k0 + d) * t + theta)
    spec = 2 * np.fft.rfft(i * s / 2) / n               # phasors of cos terms
    up, lo = spec[k0 + d], spec[k0 - d]
    assert abs(up - np.conj(lo)) == pytest.approx(TAIL_2F0_GAIN * a, rel=2e-3)
    assert abs(up + np.conj(lo)) == pytest.approx(2 / (3 * math.pi) * a, rel=5e-3)


# ------------------------------------------------------------------ FM terms

def test_fm_noise_by_hand():
    # s_f = 1 Hz/rtHz at 1 kHz: 1 / (2 * 1e6) = 5e-7 -> -63.0103 dBc/Hz.
    assert fm_dbc_hz(1e3, 1.0) == pytest.approx(-63.0103, abs=1e-4)


@pytest.mark.parametrize("k_i", [1e10, -1e10])
def test_tail_lf_by_hand(k_i):
    # K_I = 10 MHz/mA = 1e10 Hz/A, i_n = 0.4 nA/rtHz at 1 MHz: K_I i_n = 4 Hz/rtHz,
    # 16 / (2 * 1e12) = 8e-12 -> -110.969 dBc/Hz (the design review's DR-2 figure).
    assert tail_lf_dbc_hz(1e6, k_i, 0.4e-9) == pytest.approx(-110.969, abs=1e-3)


def test_gate_bias_noise_corner():
    # Below the corner 4 k T R_b; at f_c = 1 / (2 pi R_b C_g) half of it.
    r_b, c_g, temp = 2e6, 3e-12, 300.0
    white = 4 * K_B * temp * r_b
    fc = 1 / (2 * math.pi * r_b * c_g)
    assert gate_bias_noise(fc / 1e4, r_b, c_g, temp) ** 2 == pytest.approx(white, rel=1e-6)
    assert gate_bias_noise(fc, r_b, c_g, temp) ** 2 == pytest.approx(white / 2, rel=1e-9)


@pytest.mark.parametrize("kvco", [450e6, -450e6])
def test_varactor_bias_by_hand(kvco):
    # R_b = 2 Mohm, C_g = 3 pF, T = 300 K, f_m = 1 MHz: 4 k T R_b = 3.31356e-14 V^2/Hz;
    # 2 pi f_m R_b C_g = 37.6991; v_n^2 = 3.31356e-14 / (1 + 37.6991^2) = 2.32984e-17;
    # S_f = 2 (225e6)^2 * 2.32984e-17 = 2.35897 Hz^2/Hz; / (2 * 1e12) -> -119.283 dBc/Hz.
    assert varactor_bias_dbc_hz(1e6, kvco, 2e6, 3e-12, 300.0) == pytest.approx(-119.283, abs=1e-3)


# ------------------------------------------------------------------ gate-bias term, per segment

def test_gate_bias_per_segment_by_hand():
    # Segment slopes measured on the extracted core (tt, LN, band 11), 4.8 nV/rtHz a segment.
    # Vtune 0.2 V: 119, 20.6, -62.3 MHz/V; sum of K_i^2 = 14161 + 424.36 + 3881.29 = 18466.65
    # (MHz/V)^2; S_f = 18466.65e12 * 2.304e-17 = 0.425472 Hz^2/Hz; / 2e12 -> -126.7215 dBc/Hz.
    v = [4.8e-9] * 3
    assert gate_bias_dbc_hz(1e6, [119e6, 20.6e6, -62.3e6], v) == pytest.approx(-126.7215, abs=1e-3)
    # Vtune 0.6 V: 124, 152, 82 MHz/V; 45204e12 * 2.304e-17 = 1.04150; / 2e12 -> -122.8338.
    assert gate_bias_dbc_hz(1e6, [124e6, 152e6, 82e6], v) == pytest.approx(-122.8338, abs=1e-3)


def test_gate_bias_summed_slope_is_no_bound():
    # Slopes of either sign: their sum (77.3 MHz/V) on one gate reads 5 dB under the
    # per-segment sum, (77.3e6 * 4.8e-9)^2 / 2e12 = 6.88356e-14 -> -131.6219 dBc/Hz.
    v = [4.8e-9] * 3
    summed = fm_dbc_hz(1e6, 77.3e6 * 4.8e-9)
    assert summed == pytest.approx(-131.6219, abs=1e-3)
    assert gate_bias_dbc_hz(1e6, [119e6, 20.6e6, -62.3e6], v) > summed + 4.8


def test_gate_bias_one_segment_is_fm():
    assert gate_bias_dbc_hz(1e6, [0.0, -100e6, 0.0], [1e-9, 5e-9, 1e-9]) == pytest.approx(
        fm_dbc_hz(1e6, 100e6 * 5e-9), abs=1e-9)


def test_segment_slopes_by_hand():
    # Kvco 100 MHz/V; the fixture's Vtune slope -1 pF/V and its segments' -2, 0.5, 1 pF/V:
    # K_i = 100 MHz/V * dC_i / dC_vtune = 200, -50, -100 MHz/V.
    got = segment_slopes(100e6, [-2e-12, 0.5e-12, 1e-12], -1e-12)
    assert got == pytest.approx([200e6, -50e6, -100e6], rel=1e-12)


@pytest.mark.parametrize("call, words", [
    (lambda: segment_slopes(100e6, [1e-12, 1e-12], 1e-16), "too small"),
    (lambda: segment_slopes(100e6, [], 1e-12), "no segments"),
    (lambda: segment_slopes(float("nan"), [1e-12], 1e-12), "kvco .* nan"),
    (lambda: gate_bias_dbc_hz(1e6, [1e6, 2e6], [1e-9]), "2 slopes for 1"),
    (lambda: gate_bias_dbc_hz(1e6, [0.0, 0.0], [1e-9, 1e-9]), "did not move"),
    (lambda: gate_bias_dbc_hz(1e6, [1e6], [-1e-9]), "positive"),
])
def test_slope_input_fails_clearly(call, words):
    with pytest.raises(MeasError, match=words):
        call()


# ------------------------------------------------------------------ sum

def test_total_is_a_power_sum():
    # Two at -120: -116.990; -110 and -130: 10 log10(1e-11 + 1e-13) = -109.957.
    assert total_dbc_hz([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-4)
    assert total_dbc_hz([-110.0, -130.0]) == pytest.approx(-109.9568, abs=1e-4)
    assert total_dbc_hz([-130.0, -110.0]) == pytest.approx(-109.9568, abs=1e-4)
    assert total_dbc_hz([-123.4]) == pytest.approx(-123.4)


def test_total_rejects_empty_and_nan():
    with pytest.raises(MeasError, match="no contributors"):
        total_dbc_hz([])
    with pytest.raises(MeasError, match="not a finite"):
        total_dbc_hz([-120.0, float("nan")])
    with pytest.raises(MeasError, match="list"):
        total_dbc_hz(-120.0)


# ------------------------------------------------------------------ non-physical input

@pytest.mark.parametrize("call, words", [
    (lambda: tank_dbc_hz(**{**OP, "r_p": -400.0}, gamma=1.0, temp_k=300.0), "r_p .* positive"),
    (lambda: tank_dbc_hz(**{**OP, "amp": 0.0}, gamma=1.0, temp_k=300.0), "amp .* positive"),
    (lambda: tank_dbc_hz(**OP, gamma=1.0, temp_k=-5.0), "temp_k .* positive"),
    (lambda: tank_dbc_hz(**OP, gamma=float("nan"), temp_k=300.0), "gamma is nan"),
    (lambda: tank_dbc_hz(**{**OP, "f_m": 0.5e9}, gamma=1.0, temp_k=300.0), "well below f0"),
    (lambda: tank_dbc_hz(**{**OP, "q": "10"}, gamma=1.0, temp_k=300.0), "real number"),
    (lambda: tail_2f0_dbc_hz(**OP, i_n=float("nan")), "i_n .* nan"),
    (lambda: tail_2f0_dbc_hz(**OP, i_n=0.0), "i_n .* positive"),
    (lambda: tail_lf_dbc_hz(1e6, 0.0, 1e-10), "k_i .* zero"),
    (lambda: tail_lf_dbc_hz(1e6, 1e10, -1e-10), "i_n .* positive"),
    (lambda: varactor_bias_dbc_hz(1e6, 450e6, -2e6, 3e-12, 300.0), "r_b .* positive"),
    (lambda: varactor_bias_dbc_hz(1e6, 450e6, 2e6, 0.0, 300.0), "c_g .* positive"),
    (lambda: varactor_bias_dbc_hz(1e6, True, 2e6, 3e-12, 300.0), "real number"),
    (lambda: fm_dbc_hz(0.0, 1.0), "f_m .* positive"),
    (lambda: kelvin(-300.0), "absolute zero"),
])
def test_non_physical_input_fails_clearly(call, words):
    with pytest.raises(MeasError, match=words):
        call()


def test_kelvin():
    assert kelvin(27) == pytest.approx(300.15)
    assert kelvin(-40) == pytest.approx(233.15)
