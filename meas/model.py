"""Measures of the behavioural model's benches: tuning fit, supply pushing, phase error, spur.

Signals are differential voltages v(outp) - v(outn) against time (s), as ngspice writes
them (uneven steps). Frequencies come from meas.wave.frequency over a read window.
"""

import math

import numpy as np

from meas.wave import MeasError, frequency

MIN_STEP = 0.02          # V: a supply step below this is missing (the benches step 30 mV)
CARRIER_GUARD = 5e6      # Hz: half-width around the carrier left out of the spur search
SPUR_SPAN = 0.5          # spur search within f0 * (1 +- SPUR_SPAN)


# ------------------------------------------------------------------ tuning fit

def fit_curve(vt, f, vmid=0.6, degree=3):
    """Least-squares polynomial f(vt) in x = vt - vmid; coefficients c0, c1, ... (Hz, Hz/V, ...).

    Needs more points than the degree (an exact fit is allowed when equal to degree + 1).
    """
    vt = np.asarray(vt, dtype=float)
    f = np.asarray(f, dtype=float)
    if vt.shape != f.shape or vt.ndim != 1:
        raise MeasError("fit_curve: vt and f must be 1-D arrays of equal length")
    if not (np.isfinite(vt).all() and np.isfinite(f).all()):
        raise MeasError("fit_curve: a fit point is not finite")
    if len(set(np.round(vt, 6))) < degree + 1:
        raise MeasError(f"fit_curve: {len(vt)} distinct points cannot fit degree {degree}")
    return list(np.polynomial.polynomial.polyfit(vt - vmid, f, degree))


def curve(c, vt, vmid=0.6):
    """The fitted curve at vt, as the model computes it (Horner in x = vt - vmid)."""
    x = np.asarray(vt, dtype=float) - vmid
    out = np.zeros_like(x)
    for ck in reversed(c):
        out = out * x + ck
    return out


def error_pct(f_model, f_ref):
    """|model - reference| / reference * 100."""
    if not (f_ref > 0 and math.isfinite(f_model)):
        raise MeasError(f"error_pct: reference {f_ref} or model {f_model} is not usable")
    return abs(f_model - f_ref) / f_ref * 100.0


# ------------------------------------------------------------------ pushing

def window_mean(t, x, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise MeasError(f"window [{t0:.4g}, {t1:.4g}] s holds fewer than 3 samples")
    return float(np.mean(x[sel]))


def pushing(t, v, vdd, before, after, min_cycles=4):
    """Supply pushing (Hz/V) from the frequency and mean supply in two windows."""
    f_a = frequency(t, v, *before, min_cycles=min_cycles)
    f_b = frequency(t, v, *after, min_cycles=min_cycles)
    v_a, v_b = window_mean(t, vdd, *before), window_mean(t, vdd, *after)
    if abs(v_b - v_a) < MIN_STEP:
        raise MeasError(f"pushing: supply step {v_b - v_a:.4f} V is missing or too small")
    return (f_b - f_a) / (v_b - v_a)


# ------------------------------------------------------------------ phase

def rising_zero_crossings(t, v):
    """Instants of rising zero crossings, linear between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def phase_error_cycles(t, v, f, t0=0.0, min_cycles=100):
    """Largest |phase - ideal phase| in cycles over the rising zero crossings after t0.

    The ideal output is sin(2 pi f t), whose k-th rising zero crossing falls at k / f.
    """
    if not f > 0:
        raise MeasError(f"phase_error_cycles: ideal frequency {f} is not positive")
    tc = rising_zero_crossings(t, v)
    tc = tc[tc >= t0]
    if tc.size < min_cycles:
        raise MeasError(f"phase_error_cycles: {tc.size} crossings, fewer than {min_cycles}")
    ph = tc * f
    return float(np.max(np.abs(ph - np.round(ph))))


# ------------------------------------------------------------------ spectrum

def spectrum_db(t, v, t0, t1, dt):
    """Power spectrum (dB, peak-normalised to 0 at the largest bin) of v resampled on [t0, t1).

    A 4-term Blackman-Harris window keeps leakage below -92 dB.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasError(f"spectrum: window [{t0:.4g}, {t1:.4g}] s outside the record")
    n = int(round((t1 - t0) / dt))
    if n < 256:
        raise MeasError(f"spectrum: {n} samples are too few")
    tu = t0 + dt * np.arange(n)
    vu = np.interp(tu, t, v)
    k = np.arange(n) / n
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * k) + 0.14128 * np.cos(4 * np.pi * k)
         - 0.01168 * np.cos(6 * np.pi * k))
    p = np.abs(np.fft.rfft((vu - vu.mean()) * w)) ** 2
    if not p.max() > 0:
        raise MeasError("spectrum: the signal is flat")
    return np.fft.rfftfreq(n, dt), 10 * np.log10(p / p.max() + 1e-30)


def spur_dbc(freq, p_db):
    """Largest spur within f0 (1 +- SPUR_SPAN) outside f0 +- CARRIER_GUARD, dB below the carrier.

    Power of a tone is summed over its window lobe (+-4 bins), carrier and spur alike.
    """
    freq = np.asarray(freq)
    p = 10 ** (np.asarray(p_db) / 10)
    i0 = int(np.argmax(p))
    f0 = freq[i0]
    lobe = 4

    def tone(i):
        return p[max(i - lobe, 0):i + lobe + 1].sum()

    carrier = tone(i0)
    sel = ((np.abs(freq - f0) > CARRIER_GUARD) & (freq > f0 * (1 - SPUR_SPAN))
           & (freq < f0 * (1 + SPUR_SPAN)))
    if not sel.any():
        raise MeasError("spur_dbc: no bins beside the carrier (record too short?)")
    idx = np.flatnonzero(sel)
    i = int(idx[np.argmax(p[idx])])
    return 10 * math.log10(tone(i) / carrier), float(f0), float(freq[i])
