# Bench phase_noise: cost and the per-segment gate-bias term at tt

Trial record of design notes 73 to 75. Runs: `signoff sim signoff/vco.toml phase_noise --corner
tt`, core and tail extracted (core with its fingers merged), bias and buffer schematic. Before:
revision aa4014b (33 ns transients, the fixtures in every run, the summed-Kvco gate-bias form).
After: this revision (18.75 ns transients without fixtures, the start of note 73, the common-mode
gate hold of note 74, the per-segment gate-bias term of note 75). ESTIMATE wherever a phase
noise is given.

## Cost, side by side

c5eec63 and this revision run together on one machine (8 cores, other work on it), one
ngspice each, user CPU seconds of the whole `signoff sim` (/usr/bin/time).

| Revision | Whole-macro transient a corner (ns) | Transients | CPU (s) | Wall (min:s) |
|---|---|---|---|---|
| c5eec63 | 792 (24 x 33) | 24 | 606.7 | 10:09 |
| this revision | 450 (24 x 18.75) | 24 | 298.5 | 5:00 |

Ratio 0.49. At ss_cold_highv, the same way: c5eec63 555.3 s (9:17), this revision 277.9 s
(4:39), ratio 0.50. aa4014b alone, the same machine with other runs beside it: 651.2 s. Of the 298.5 s,
the 24 slope-fixture runs (eight varactor copies, 7 ns each, 2.4 s and a 0.35 s reset each) take
about 65 s and the noise fixtures, now without the macro's operating point, under 15 s.

## Figures at each point

f0 is read before the test current, K_I is the step with it, Kvco the settled step beside the
point; K_0..K_2 are each segment's slopes (after only).

| LN | 00 | 0.2 | 2.3291 | 2.3291 | -71.2 | -72.7 | -24.90 | -23.91 | 96.5, -10.2, -33.7 |
| LN | 00 | 0.6 | 2.2631 | 2.2631 | -214.9 | -215.0 | -15.48 | -14.29 | 80.7, 136.9, 22.6 |
| LN | 00 | 1.0 | 2.1796 | 2.1796 | -165.2 | -162.2 | -7.56 | -7.48 | 2.6, 39.4, 145.5 |
| LN | 01 | 0.2 | 2.4355 | 2.4355 | -77.4 | -79.8 | -31.47 | -30.98 | 105.0, -8.5, -40.7 |
| LN | 01 | 0.6 | 2.3636 | 2.3636 | -249.1 | -248.8 | -22.00 | -22.71 | 96.1, 142.5, 36.9 |
| LN | 01 | 1.0 | 2.2718 | 2.2719 | -177.9 | -175.1 | -13.53 | -12.19 | 3.1, 47.7, 149.3 |
| LN | 10 | 0.2 | 2.5592 | 2.5592 | -91.5 | -95.0 | -39.41 | -37.81 | 116.4, 1.0, -51.7 |
| LN | 10 | 0.6 | 2.4801 | 2.4801 | -284.0 | -285.5 | -29.04 | -27.74 | 110.3, 147.3, 56.4 |
| LN | 10 | 1.0 | 2.3789 | 2.3789 | -196.9 | -193.9 | -18.54 | -18.98 | 3.9, 61.7, 152.9 |
| LN | 11 | 0.2 | 2.6912 | 2.6912 | -107.4 | -111.2 | -49.75 | -47.88 | 123.8, 21.9, -64.2 |
| LN | 11 | 0.6 | 2.6048 | 2.6049 | -316.8 | -314.2 | -36.74 | -34.92 | 119.7, 150.5, 75.1 |
| LN | 11 | 1.0 | 2.4937 | 2.4938 | -219.1 | -216.1 | -21.99 | -22.01 | 5.1, 82.3, 155.8 |
| LP | 00 | 0.2 | 2.3460 | 2.3461 | -90.7 | -90.0 | 2.69 | 1.11 | 92.0, -11.0, -27.4 |
| LP | 00 | 0.6 | 2.2676 | 2.2676 | -248.1 | -243.5 | 5.58 | 2.08 | 46.2, 216.2, 7.7 |
| LP | 00 | 1.0 | 2.1733 | 2.1735 | -241.2 | -240.6 | 14.29 | 7.24 | 2.1, 36.2, 240.1 |
| LP | 01 | 0.2 | 2.4662 | 2.4662 | -110.2 | -109.6 | -1.68 | -1.51 | 119.8, -13.4, -33.7 |
| LP | 01 | 0.6 | 2.3768 | 2.3768 | -269.4 | -264.7 | 5.74 | 3.50 | 57.2, 231.8, 8.2 |
| LP | 01 | 1.0 | 2.2710 | 2.2712 | -256.9 | -257.6 | 14.89 | 9.29 | 2.4, 41.0, 257.7 |
| LP | 10 | 0.2 | 2.6108 | 2.6107 | -126.9 | -126.7 | -13.80 | -10.01 | 149.4, -16.3, -42.3 |
| LP | 10 | 0.6 | 2.5088 | 2.5087 | -295.7 | -291.2 | 3.69 | 2.95 | 75.4, 245.4, 9.5 |
| LP | 10 | 1.0 | 2.3885 | 2.3886 | -272.8 | -271.6 | 15.02 | 10.69 | 2.9, 47.0, 269.7 |
| LP | 11 | 0.2 | 2.7667 | 2.7666 | -133.1 | -134.2 | -41.29 | -35.59 | 170.1, -18.9, -52.1 |
| LP | 11 | 0.6 | 2.6539 | 2.6538 | -330.4 | -328.4 | -11.78 | -9.54 | 104.3, 253.2, 15.6 |
| LP | 11 | 1.0 | 2.5180 | 2.5180 | -287.3 | -285.9 | 11.43 | 8.96 | 3.5, 55.2, 277.5 |

largest change: f0 0.007%, Kvco 4.7 MHz/V, K_I 62.8%

Largest changes: f0 0.007%, Kvco 4.7 MHz/V (the kvco_peak margin at tt is 120 MHz/V), K_I 1.9
GHz/A in LN (3.8% where K_I is largest, LN band 11, Vtune 0.2 V) and up to 7 GHz/A in LP, where the
test current is half as large. The first read now lies at 6.75 to 9.25 ns instead of 11.1 to
14.1, where the frequency still drifts after the start (-0.07 MHz/ns at 8 ns, LN band 11; cause
not isolated, the npn13G2's thermal time constant is about 5 ns), and the drift between the two
reads enters K_I, in either revision. The row current_pushing is pending at 49.8 GHz/A against
20; its figure reads 47.9.

At ss_cold_highv (c5eec63 against this revision, transient figures only, its post predating
the pair's gamma): f0 within 0.005%, Kvco within 5.8 MHz/V at any point and kvco_peak 395.4
against 391.7 MHz/V (a tenth of its margin there is 5.5), K_I within 2.5 GHz/A in LN
(current_pushing 53.5 against 52.0) and up to 6.8 GHz/A in LP (LP band 11, Vtune 0.2 V: -36.8
against -29.9 GHz/A).

## Estimate per mode and band

| Mode | Band | before | after, the summed-Kvco form | after |
|---|---|---|---|---|
| LN | 00 | -120.00 | -120.10 | -121.04 |
| LN | 01 | -118.84 | -118.78 | -119.94 |
| LN | 10 | -117.69 | -117.79 | -118.92 |
| LN | 11 | -116.59 | -116.80 | -117.51 |
| LP | 00 | -117.08 | -117.32 | -117.29 |
| LP | 01 | -117.43 | -117.59 | -117.57 |
| LP | 10 | -117.60 | -117.71 | -117.96 |
| LP | 11 | -117.31 | -117.39 | -118.42 |

dBc/Hz at 1 MHz, each band's worst Vtune. With the gate-bias term in its old form the new runs
move each figure by 0.24 dB at most (a tenth of the LN margin at tt is 0.66 dB). The per-segment
term is lower than the summed bound where the slopes share a sign (Vtune 0.6 and 1.0 V) and
higher where they do not (0.2 V); in LN the worst Vtune moves from 0.6 to 0.2 V.

## Segment slopes against the servo measurement

tt, LN, band 11, MHz/V; the servo's: each segment's two gates moved together by +-20 mV through
the start servo on the extracted core, read 11 to 16 ns.

| Vtune (V) | servo K_0, K_1, K_2 | slope fixture, scaled | gate-bias term, servo slopes (dBc/Hz) | fixture slopes |
|---|---|---|---|---|
| 0.2 | 119, 20.6, -62.3 | 123.8, 21.9, -64.2 | -126.63 | -126.30 |
| 0.6 | 124, 152, 82 | 119.7, 150.5, 75.1 | -123.13 | -123.39 |

Unscaled, the fixture's slopes and its Vtune slope read 7 to 25% above the transient's (the
extracted gates' parasitics and the waveform are not in it), the same share for every segment of
a point (band 11, 0.2 V: 1.22, 1.22, 1.20), so the ratio carries the shares. The amplitude's own
shift with the varactor's loss (K_I times the conductance step) accounts for 0.1 to 0.3% of it.

## Trials not taken

| Trial (LN, band 11) | Result |
|---|---|
| 0.2 V kick by .ic, gates released at 5 ns | swing 2040 against 2110 mVppd: the .ic moves the bias filter's operating point (note 60) |
| per-gate start servo, 3 ns re-holds, three Vtune points in one 54 ns run | Kvco -112 and -304 against -107 and -317 MHz/V, K_I -33 against -37 GHz/A at 0.6 V: the release after each hold settles over 2 ns and the Vtune move's drift reaches the K_I read |
| reltol=1e-3 with the 18.75 ns runs | 256.6 s, but K_I of LN band 00 read -1.0 against -23.9 GHz/A and kvco_peak 339.9 against 328.4: the short reads do not bear the looser tolerance |
| slopes from the fixture at the tank's L (2.5 nH), unscaled | 7 to 25% above the transient's Kvco at every point: not a substitute for the Vtune step |
