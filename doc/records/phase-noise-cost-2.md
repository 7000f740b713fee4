# Bench phase_noise: reltol and the slope fixture, second round

Trial record of design notes 102 and 103. Runs: bench phase_noise of `signoff/vco.toml`, the
macro's four leaves extracted (fingers merged), at tt and ss_cold_highv; the deck of 85cb4e2
as the base, with single settings changed in a copy of its run deck. CPU is user seconds of
one ngspice on this machine (8 cores, other benches beside it). ESTIMATE wherever a phase
noise is given.

## Tolerance of the 24 transients

The slope and noise fixtures stay at 1e-4 in every row. Change: the largest change of any
value of the row's figure (each band, each mode) from the base at 1e-4.

| reltol | Corner | CPU (s) | pn_ln (dB) | pn_lp (dB) | kvco_peak (MHz/V) | ki_max (GHz/A) | f0 |
|---|---|---|---|---|---|---|---|
| 1e-4 (base) | tt | 291.7 | -117.43 | -117.31 | 329.6 | 48.9 | |
| 3e-4 | tt | 235.0 | 0.14 | 0.00 | 1.9 | 3.05 (LP 11) | 0.064% |
| 1e-3 | tt | 223.1 | 0.16 | 0.00 | 2.0 | 3.14 (LP 11) | 0.092% |
| 3e-5 | tt | 354.8 | 0.13 | 0.12 | 1.0 | 3.01 (LP 11) | 0.065% |
| 1e-4 (base) | ss_cold_highv | 312.0 | -117.67 | -118.63 | 391.8 | 53.1 | |
| 1e-3 | ss_cold_highv | 225.5 | 0.49 (LN 10) | 0.01 | 1.7 | 3.27 (LN 10) | 0.105% |
| 3e-5 | ss_cold_highv | 399.1 | 0.19 | 0.02 | 2.3 | 2.57 | 0.073% |

A tenth of each row's margin (current_pushing is missed; its distance to the bar is taken):

| Corner | phase_noise_ln | phase_noise_ln_stretch | phase_noise_lp | kvco_peak | current_pushing |
|---|---|---|---|---|---|
| tt | 0.74 dB | 0.24 dB | 1.33 dB | 12.0 MHz/V | 2.89 GHz/A |
| ss_cold_highv | 0.77 dB | 0.27 dB | 1.46 dB | 5.8 MHz/V | 3.31 GHz/A |

1e-3 fails two of them: K_I of LP band 11 at tt (3.14 against 2.89 GHz/A) and LN band 10 at
ss_cold_highv against the stretch row (0.49 against 0.27 dB, through K_I's 3.3 GHz/A). 3e-4
fails the first alike. Against 3e-5, 1e-4 itself reads K_I up to 3.0 GHz/A off (LP band 11,
Vtune 0.2 V at tt: -34.79 at 3e-5, -31.78 at 1e-4, -34.92 at 1e-3) and 1e-3 up to 2.9 GHz/A
and 0.43 dB (LN band 10 at ss_cold_highv): K_I's read resolves about 3 GHz/A at either
tolerance, and 1e-3 is not the closer one everywhere.

## The p-well at 1e-3

| Run (tt, LN, band 00, Vtune 0.2 V, reltol 1e-3) | PW at 6.5 ns (V) | f0 (GHz) | K_I (GHz/A) | Kvco (MHz/V) |
|---|---|---|---|---|
| PW held at 0 V in the operating point (benches/tb.spice) | 0.014 | 2.3280 | -23.86 | -72.2 |
| the hold removed | -8.502 | 2.3418 | -7.83 | -75.1 |

All 24 transients at 1e-3, ss_cold_highv, with the hold: PW within 20 mV of 0 V.

## Slope fixture

The fixture alone at each point's amplitude from the base run at tt; change against the base
fixture (7 ns at a 4 ps ceiling, read 4.5 to 7 ns), the transient's Kvco and the gate noise
unchanged.

| Run | Read (ns) | CPU (s) | largest K_i change (MHz/V) | gate-bias term (dB) | estimate (dB) |
|---|---|---|---|---|---|
| 7 ns, 4 ps (base) | 4.5-7 | 56.3 | 0 | 0 | 0 |
| 7 ns, 4 ps | 2-4 | | 0.65 | 0.012 | 0.003 |
| 7 ns, 4 ps, one-sided differences (5 copies) | 4.5-7 | | 10.97 (LP 00, 0.2 V) | 0.234 | 0.076 |
| 7 ns, 8 ps | 4.5-7 | 32.9 | 0.03 | 0.000 | 0.000 |
| 7 ns, 8 ps, reltol 1e-3 | 4.5-7 | 32.4 | 0.06 | 0.004 | 0.001 |
| 5 ns, 8 ps | 2.5-5 | 23.9 | 0.30 | 0.010 | 0.002 |
| 4 ns, 8 ps | 2-4 | 22.1 | 0.67 | 0.016 | 0.003 |
| **4 ns, 16 ps** (taken) | 2-4 | 18.2 | 0.64 (LN 11, 0.6 V) | 0.029 | 0.009 |

About 8 s of the fixture's CPU is its 24 resets and operating points, which no setting moves.

## Side by side at tt

85cb4e2 and this revision run together, `signoff sim signoff/vco.toml phase_noise --corner
tt`, one ngspice each, user CPU of the whole command; the four leaves extracted.

| Revision | Whole-macro transient (ns) | CPU (s) | Wall (s) | pn_ln | pn_lp | kvco_peak | current_pushing |
|---|---|---|---|---|---|---|---|
| 85cb4e2 | 450 | 276.2 | 277.9 | -117.428 | -117.313 | 329.638 | 48.9162 |
| this revision | 450 | 240.3 | 241.6 | -117.429 | -117.316 | 329.638 | 48.9162 |

Ratio 0.87. The same base deck alone, earlier: 291.7 s.

At ss_cold_highv (not side by side: the base an hour earlier on the same machine): 263.3
against 312.0 s; pn_ln -117.668 against -117.667, pn_lp -118.626 against -118.631, kvco_peak
391.845 and current_pushing 53.1492 in both.
