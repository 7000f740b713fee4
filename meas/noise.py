"""Tail-noise suppression and the phase-noise estimate from .noise results.

ngspice has no periodic noise analysis, so the phase noise is an estimate: each
contributor below turns a quantity measured by a .noise, .ac or transient run into
single-sideband phase noise L(f_m) in dBc/Hz at an offset f_m, and total_dbc_hz adds
them as powers. The forms, their factor-2 conventions, assumptions and what they
leave out are written out in the note 'Phase-noise estimate'; in short:

- every density is one-sided: a voltage in V/rtHz, a current in A/rtHz, a frequency
  noise in Hz/rtHz; an amplitude A is the differential peak (not rms, not single-ended)
  and R_p is the differential parallel resistance of the loaded tank at f0, seen across
  the same two nodes as A;
- L = S_phi / 2, with S_phi the one-sided phase-noise density (rad^2/Hz);
- a current noise near f0 acts through its quadrature half (the part 90 degrees from
  the carrier; a white density S has S/2 there): a quadrature current density S_q gives
  L = S_q * 2 |Z|^2 / A^2, with |Z| = R_p f0 / (2 Q f_m) the resonator's impedance at
  offset f_m once the pair cancels its loss.
"""

import math

import numpy as np

from .wave import MeasError

K_B = 1.380649e-23            # Boltzmann constant, J/K
ZERO_C = 273.15               # K at 0 C
TAIL_2F0_GAIN = 4.0 / (3.0 * math.pi)
# Quadrature (phase) part of the differential tank current per unit of tail noise
# current near 2 f0, for a pair that switches fully: the pair steers (I + i_n) s(t) / 2
# into the differential tank, s(t) = +-1 at f0; s's fundamental (4/pi) and third
# harmonic (4/(3 pi)) each bring half of the product down next to f0, in phase for the
# quadrature part: (1/2) * (1/2) * (4/pi + 4/(3 pi)) = 4/(3 pi). The in-phase (amplitude)
# part, (1/2) * (1/2) * (4/pi - 4/(3 pi)) = 2/(3 pi), is removed by the amplitude limit.


def _real(name, x, fn):
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise MeasError(f"{fn}: {name} must be a real number, got {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise MeasError(f"{fn}: {name} is {x}, not a finite number")
    return x


def _positive(name, x, fn):
    x = _real(name, x, fn)
    if x <= 0:
        raise MeasError(f"{fn}: {name} must be positive, got {x}")
    return x


def _nonzero(name, x, fn):
    x = _real(name, x, fn)
    if x == 0:
        raise MeasError(f"{fn}: {name} is zero; a sensitivity of exactly zero means "
                        "the run that measured it did not move")
    return abs(x)


def _db(x):
    return 10.0 * math.log10(x)


def _offset(f_m, f0, fn):
    f_m = _positive("f_m (Hz)", f_m, fn)
    f0 = _positive("f0 (Hz)", f0, fn)
    if f_m > 0.1 * f0:
        raise MeasError(f"{fn}: offset {f_m:.4g} Hz is not well below f0 = {f0:.4g} Hz "
                        "(the form holds for f_m <= f0 / 10)")
    return f_m, f0


def kelvin(temp_c):
    """Temperature in K from degrees C (as SIGNOFF_TEMP gives it)."""
    t = _real("temp_c", temp_c, "kelvin") + ZERO_C
    if t <= 0:
        raise MeasError(f"kelvin: {temp_c} C is below absolute zero")
    return t


# ------------------------------------------------------------------ tail noise suppression

def suppression_db(freq, noise_plain, noise_resonant, f_lo, f_hi):
    """Least 20 log10(plain / resonant) in dB over [f_lo, f_hi].

    noise_plain and noise_resonant are output noise current densities (A/rtHz) on the
    same frequency grid freq (Hz, increasing). The ratio in dB is interpolated linearly
    in log frequency at the band edges, so the least value is taken over the grid points
    inside the band and the two edges. Raises MeasError when the grid does not cover the
    band, on unequal lengths, or on a density that is not positive and finite.
    """
    fn = "suppression_db"
    f = np.asarray(freq)
    a = np.asarray(noise_plain)
    b = np.asarray(noise_resonant)
    for name, x in (("freq", f), ("noise_plain", a), ("noise_resonant", b)):
        if np.iscomplexobj(x):
            raise MeasError(f"{fn}: {name} is complex; pass magnitudes (A/rtHz)")
        if x.ndim != 1 or x.size != f.size:
            raise MeasError(f"{fn}: freq, noise_plain and noise_resonant must be 1-D "
                            f"of equal length (got {f.shape}, {a.shape}, {b.shape})")
        if not np.isfinite(x.astype(float)).all() or (x <= 0).any():
            raise MeasError(f"{fn}: {name} holds a value that is not positive and finite")
    if f.size < 2 or (np.diff(f) <= 0).any():
        raise MeasError(f"{fn}: freq must increase strictly over at least 2 points")
    f_lo = _positive("f_lo (Hz)", f_lo, fn)
    f_hi = _positive("f_hi (Hz)", f_hi, fn)
    if f_hi <= f_lo:
        raise MeasError(f"{fn}: empty band [{f_lo:.4g}, {f_hi:.4g}] Hz")
    if f_lo < f[0] or f_hi > f[-1]:
        raise MeasError(f"{fn}: the sweep [{f[0]:.4g}, {f[-1]:.4g}] Hz does not cover "
                        f"the band [{f_lo:.4g}, {f_hi:.4g}] Hz")
    ratio = 20.0 * np.log10(a.astype(float) / b.astype(float))
    lf = np.log10(f.astype(float))
    edges = np.interp(np.log10([f_lo, f_hi]), lf, ratio)
    inside = ratio[(f > f_lo) & (f < f_hi)]
    return float(min(edges.min(), inside.min(initial=np.inf)))


# ------------------------------------------------------------------ phase noise

def excess_factor(gamma, i_tail=None, r_p=None, amp=None):
    """Excess noise factor F of the tank loss noise from the cross-coupled NMOS pair.

    F = 1 + gamma * A_cl / A, with A_cl = (2/pi) i_tail r_p the differential peak of a
    pair that steers its whole tail current (current-limited regime) and gamma the
    pair's channel noise factor (drain noise 4 k T gamma g_m). Without i_tail the
    amplitude is taken as current-limited: F = 1 + gamma. With i_tail, r_p (ohm) and
    amp (V, differential peak) are needed.
    """
    fn = "excess_factor"
    gamma = _positive("gamma", gamma, fn)
    if i_tail is None:
        return 1.0 + gamma
    i_tail = _positive("i_tail (A)", i_tail, fn)
    if r_p is None or amp is None:
        raise MeasError(f"{fn}: with i_tail, r_p and amp are needed too")
    r_p = _positive("r_p (ohm)", r_p, fn)
    amp = _positive("amp (V)", amp, fn)
    return 1.0 + gamma * (2.0 / math.pi) * i_tail * r_p / amp


def tank_dbc_hz(f_m, f0, q, r_p, amp, gamma, temp_k, i_tail=None):
    """Tank loss noise with the pair's excess factor, dBc/Hz at offset f_m:

        L = 10 log10[ 4 F k T R_p / A^2 * (f0 / (2 Q f_m))^2 ]

    f_m, f0 in Hz; q the loaded tank Q; r_p the differential parallel resistance (ohm);
    amp the differential peak amplitude (V); temp_k in K; F from excess_factor(gamma,
    i_tail, r_p, amp). The loss's current noise is 4 k T / R_p (A^2/Hz), times F for the
    pair; its quadrature half, 2 F k T / R_p, times 2 |Z|^2 / A^2 gives the form above.
    """
    fn = "tank_dbc_hz"
    f_m, f0 = _offset(f_m, f0, fn)
    q = _positive("q", q, fn)
    r_p = _positive("r_p (ohm)", r_p, fn)
    amp = _positive("amp (V)", amp, fn)
    temp_k = _positive("temp_k (K)", temp_k, fn)
    f = excess_factor(gamma, i_tail, r_p, amp)
    return _db(4.0 * f * K_B * temp_k * r_p / amp**2 * (f0 / (2.0 * q * f_m)) ** 2)


def tail_2f0_dbc_hz(f_m, f0, q, r_p, amp, i_n):
    """Tail current noise near 2 f0, converted by the switching pair, dBc/Hz:

        L = 10 log10[ (4/(3 pi))^2 i_n^2 R_p^2 / A^2 * (f0 / (2 Q f_m))^2 ]

    i_n is the tail's output noise current density at 2 f0 (A/rtHz, one-sided) as the
    pair sees it; r_p, amp, q as in tank_dbc_hz. Written in steps:
    L = (i_n^2 / 2) * (4/(3 pi))^2 * 2 |Z|^2 / A^2: i_n^2 / 2 is the tail noise's half in
    quadrature with the carrier's second harmonic, TAIL_2F0_GAIN^2 = (4/(3 pi))^2 its
    conversion by the switching pair to the quadrature part of the differential tank
    current near f0, and 2 |Z|^2 / A^2 turns that into L as for the tank's own noise.
    In the current-limited regime, A = (2/pi) I R_p, this is
    (4/9) (i_n / I)^2 (f0 / (2 Q f_m))^2.
    """
    fn = "tail_2f0_dbc_hz"
    f_m, f0 = _offset(f_m, f0, fn)
    q = _positive("q", q, fn)
    r_p = _positive("r_p (ohm)", r_p, fn)
    amp = _positive("amp (V)", amp, fn)
    i_n = _positive("i_n (A/rtHz)", i_n, fn)
    return _db((TAIL_2F0_GAIN * i_n * r_p / amp) ** 2 * (f0 / (2.0 * q * f_m)) ** 2)


def fm_dbc_hz(f_m, s_f):
    """Phase noise of a frequency noise s_f (Hz/rtHz, one-sided) at offset f_m (Hz):

        L = 10 log10[ s_f^2 / (2 f_m^2) ]   (S_phi = s_f^2 / f_m^2, L = S_phi / 2)
    """
    fn = "fm_dbc_hz"
    f_m = _positive("f_m (Hz)", f_m, fn)
    s_f = _positive("s_f (Hz/rtHz)", s_f, fn)
    return _db(s_f**2 / (2.0 * f_m**2))


def tail_lf_dbc_hz(f_m, k_i, i_n):
    """Low-frequency tail noise upconverted by current pushing, dBc/Hz:

        L = 10 log10[ (K_I i_n)^2 / (2 f_m^2) ]

    k_i the current pushing (Hz/A, either sign, measured), i_n the tail's noise current
    density at f_m (A/rtHz).
    """
    fn = "tail_lf_dbc_hz"
    k_i = _nonzero("k_i (Hz/A)", k_i, fn)
    i_n = _positive("i_n (A/rtHz)", i_n, fn)
    return fm_dbc_hz(f_m, k_i * i_n)


def gate_bias_noise(f_m, r_b, c_g, temp_k):
    """Noise voltage density (V/rtHz) on one varactor gate node at f_m: its bias
    resistor's 4 k T R_b, low-passed by the node capacitance,
    v_n^2 = 4 k T R_b / (1 + (2 pi f_m R_b C_g)^2)."""
    fn = "gate_bias_noise"
    f_m = _positive("f_m (Hz)", f_m, fn)
    r_b = _positive("r_b (ohm)", r_b, fn)
    c_g = _positive("c_g (F)", c_g, fn)
    temp_k = _positive("temp_k (K)", temp_k, fn)
    return math.sqrt(4.0 * K_B * temp_k * r_b / (1.0 + (2.0 * math.pi * f_m * r_b * c_g) ** 2))


def varactor_bias_dbc_hz(f_m, kvco, r_b, c_g, temp_k):
    """Varactor gate-bias noise, dBc/Hz: each side's R_b into its gate node C_g moves
    the frequency through Kvco/2 (kvco in Hz/V, either sign); two uncorrelated sides:

        S_f = 2 (Kvco/2)^2 v_n^2,   L = 10 log10[ S_f / (2 f_m^2) ]

    with v_n from gate_bias_noise(f_m, r_b, c_g, temp_k).
    """
    fn = "varactor_bias_dbc_hz"
    kvco = _nonzero("kvco (Hz/V)", kvco, fn)
    v_n = gate_bias_noise(f_m, r_b, c_g, temp_k)
    return fm_dbc_hz(f_m, math.sqrt(2.0) * 0.5 * kvco * v_n)


def segment_slopes(kvco, dc_segments, dc_vtune):
    """Each varactor segment's frequency slope K_i (Hz/V) from the slope fixture:

        K_i = Kvco * (dC/dV_i) / (dC/dVtune)

    kvco the transient's settled Kvco (Hz/V, signed), dc_segments each segment's capacitance
    slope against its gates' bias (F/V) and dc_vtune the same fixture's slope against Vtune
    over the transient's own Vtune step. The fixture (the varactor alone, driven at the tank's
    amplitude) reads the slopes about 10 to 25% high; the ratio to its own Vtune slope carries
    only their shares, and the transient's Kvco their scale.
    """
    fn = "segment_slopes"
    kvco = _real("kvco (Hz/V)", kvco, fn)
    dc_vtune = _real("dc_vtune (F/V)", dc_vtune, fn)
    if isinstance(dc_segments, (str, bytes)) or not hasattr(dc_segments, "__iter__"):
        raise MeasError(f"{fn}: expects a list of capacitance slopes, got {dc_segments!r}")
    dc = [_real(f"dc_segments[{k}]", x, fn) for k, x in enumerate(dc_segments)]
    if not dc:
        raise MeasError(f"{fn}: no segments given")
    scale = max(abs(x) for x in dc)
    if abs(dc_vtune) <= 1e-3 * scale:
        raise MeasError(f"{fn}: the fixture's Vtune slope {dc_vtune:.3g} F/V is too small "
                        f"against its segments' (up to {scale:.3g} F/V) to scale them by")
    return [kvco * x / dc_vtune for x in dc]


def gate_bias_dbc_hz(f_m, slopes, v_gates):
    """Varactor gate-bias noise, dBc/Hz: each segment's gate noise v_i (V/rtHz, the mean of
    its two sides, one-sided) moves the frequency through its own slope K_i (Hz/V, either
    sign); the segments' bias paths are uncorrelated, so

        S_f = sum_i K_i^2 v_i^2,   L = 10 log10[ S_f / (2 f_m^2) ]

    Where the slopes differ in sign, the summed Kvco on the noisiest gate is no bound.
    """
    fn = "gate_bias_dbc_hz"
    for name, x in (("slopes", slopes), ("v_gates", v_gates)):
        if isinstance(x, (str, bytes)) or not hasattr(x, "__iter__"):
            raise MeasError(f"{fn}: {name} must be a list, got {x!r}")
    k = [_real(f"slopes[{n}]", x, fn) for n, x in enumerate(slopes)]
    v = [_positive(f"v_gates[{n}] (V/rtHz)", x, fn) for n, x in enumerate(v_gates)]
    if not k or len(k) != len(v):
        raise MeasError(f"{fn}: {len(k)} slopes for {len(v)} gate noises")
    s_f = math.sqrt(sum((a * b) ** 2 for a, b in zip(k, v)))
    if s_f == 0:
        raise MeasError(f"{fn}: every segment's slope is zero; the fixture did not move")
    return fm_dbc_hz(f_m, s_f)


def ampm_dbc_hz(f_m, k_i, i_n):
    """Amplitude-to-phase conversion of a noise current near f0 through current pushing,
    dBc/Hz:

        L = 10 log10[ K_I^2 (pi/2)^2 2 i_n^2 / (2 f_m^2) ]

    i_n is a stationary noise current density across the tank near f0 (A/rtHz, one-sided),
    k_i the measured current pushing (Hz/A, either sign). The part of i_n in phase with the
    carrier moves the fundamental as a tail-current change of pi/2 times it would (the pair
    delivers (2/pi) I at f0), and that in-phase part, taken down to f_m, has the one-sided
    density 2 i_n^2; while the amplitude follows it, the frequency moves through K_I.
    """
    fn = "ampm_dbc_hz"
    k_i = _nonzero("k_i (Hz/A)", k_i, fn)
    i_n = _positive("i_n (A/rtHz)", i_n, fn)
    return fm_dbc_hz(f_m, k_i * (math.pi / 2.0) * math.sqrt(2.0) * i_n)


def channel_gamma(s_id, g_m, temp_k):
    """Channel noise factor of one MOS device, gamma = S_id / (4 k T g_m), from its drain
    current noise density s_id (A/rtHz, one-sided, above the flicker corner), its
    transconductance g_m (S) and the temperature (K)."""
    fn = "channel_gamma"
    s_id = _positive("s_id (A/rtHz)", s_id, fn)
    g_m = _positive("g_m (S)", g_m, fn)
    temp_k = _positive("temp_k (K)", temp_k, fn)
    return s_id**2 / (4.0 * K_B * temp_k * g_m)


def total_dbc_hz(levels):
    """Power sum of contributors in dBc/Hz: 10 log10(sum 10^(L/10))."""
    fn = "total_dbc_hz"
    if isinstance(levels, (str, bytes)) or not hasattr(levels, "__iter__"):
        raise MeasError(f"{fn}: expects a list of dBc/Hz values, got {levels!r}")
    vals = [_real(f"levels[{k}]", x, fn) for k, x in enumerate(levels)]
    if not vals:
        raise MeasError(f"{fn}: no contributors given")
    top = max(vals)
    return top + _db(sum(10.0 ** ((x - top) / 10.0) for x in vals))
