# Bench cost: system, osc, current, startup and headroom before and after the cuts

Runs on one machine (8 cores, shared), core, tail and buffer extracted (fingers merged), bias
schematic, `signoff sim signoff/vco.toml BENCH --corner ...`. "Before" is each bench as at
a45f1b8, "after" as in design notes 95 to 97. CPU is the user time of the sign-off command and
its ngspice processes. Other work shared the machine, so the ratios are indicative.

## Whole-macro transient a corner

| Bench | Corners | Before | After |
|---|---|---|---|
| system | five | 223 ns oscillating (123 LP, 100 LN) and 48.2 us with the tank off | 148 ns oscillating (98 LP, 50 LN) and 48.2 us off |
| osc | five | 2 x 35 = 70 ns | 2 x 18 = 36 ns |
| current | tt, 8 samples | 8 x 70 = 560 ns | 8 x 36 = 288 ns |
| startup | ss_cold and 8 samples | 9 x 40 = 360 ns | 9 x 30 = 270 ns |
| headroom | ss_cold | 2 x 35 = 70 ns and two DC sweeps | 2 x 20 = 40 ns and two DC sweeps |

## CPU

| Bench | Run | Before (s) | After (s) | How |
|---|---|---|---|---|
| system | tt | 153.7 | 58.3 | one after the other, each beside one other run |
| system | ff_hot_lowv | 148.8 | 50.6 | side by side |
| system | five corners | | 300.3 | two at a time |
| osc | tt | 26.8 | 15.9 | side by side |
| osc | ss_cold_highv | 31.1 | 16.9 (20 ns runs) | side by side |
| current | tt, 8 samples | 199.8 | 124.1 | one after the other, each set beside one other run |
| startup | tt, no samples | 16.5 | 12.7 | side by side |
| startup | tt and ss_cold, 8 samples each (18 runs) | 265.1 | 200.0 | side by side, `-j 1` |
| headroom | tt | 37.8 | 23.3 | side by side |
| headroom | tt and ss_cold | 73.0 | 46.0 | side by side, `-j 1` |

## Bench system (reltol 1e-3, tmax 10 ns, the requests of design note 95)

| Figure | tt before | tt after | ff_hot_lowv before | ff_hot_lowv after |
|---|---|---|---|---|
| swing LP (mVppd) | 610.77 | 612.79 | 517.97 | 518.93 |
| swing LN (mVppd) | 1158.2 | 1160.6 | 1007.8 | 1009.4 |
| tank LP / LN (mVppd) | 814.47 / 1554.0 | 817.09 / 1556.9 | 701.14 / 1373.8 | 702.37 / 1375.2 |
| tail current LP / LN (mA) | 1.4936 / 2.9672 | 1.4935 / 2.9672 | 1.5197 / 3.0012 | 1.5196 / 3.0011 |
| f0 LP / LN (GHz) | 2.3758 / 2.3649 | 2.3635 / 2.3594 | 2.2687 / 2.2582 | 2.2541 / 2.2519 |
| oscillation LP / LN (ns) | 123 / 99.9 | 98.0 / 49.9 | 123 / 99.9 | 98.0 / 49.9 |

A tenth of row main_with_logic's margin at its worst corner (ff_hot_lowv) is 11.8 mVppd; the
swings move by +1.0 to +2.4. The frequency reads 0.2 to 0.5% low: at reltol 1e-3 the tank's
own truncation error lets the step grow from 8.5 to 18 ps (LP) and 6.0 to 11.4 ps (LN) while it
runs. No row of bench system judges f0; bench osc's rows and the tuning rows keep their 8 ps
ceiling.

Trials at tt (one run each, by hand, the deck of bench system as written by `meas.system`):

| Trial | CPU (s) | swing LP / LN (mVppd) | f0 LP (GHz) | Note |
|---|---|---|---|---|
| before (reltol 1e-4, tmax 5 ns, 223 ns oscillating) | 153.7 | 610.77 / 1158.2 | 2.3758 | the first 24.2 us took 13.5 s |
| new requests, reltol 1e-4, tmax 10 ns | 96.5 | 610.77 / 1158.7 | 2.3758 | the requests alone move no figure |
| new requests, reltol 1e-3, tmax 10 ns (the bench) | 58.3 | 612.79 / 1160.6 | 2.3635 | the first 24.2 us took 8.2 s |
| new requests, reltol 1e-3, tmax 20 ns | 51.2 | 612.81 / 1160.5 | 2.3635 | at ff_hot_lowv: timestep too small at the first en_tail, in the tail's npn13G2 |
| the bench and a digital source ticking every 8 ps while EN_TAIL is high | 54.5 | 612.79 / 1160.6 | 2.3635 | events of a digital node do not bound the analog step |

Five corners after, swing LP / LN (mVppd): tt 612.8 / 1160.6, ss_cold 604.8 / 1153.9, ff_hot
605.7 / 1126.1, ff_hot_lowv 518.9 / 1009.4, ss_cold_highv 702.9 / 1291.4.

## Bench osc (kicked, read 12 to 18 ns, reltol 1e-4)

| Figure | tt before | tt after | ss_cold_highv before | ss_cold_highv after | ff_hot_lowv before | ff_hot_lowv after |
|---|---|---|---|---|---|---|
| swing LP (mVppd) | 612.29 | 612.01 | 701.87 | 701.46 | 519.92 | 519.61 |
| swing LN (mVppd) | 1160.6 | 1160.4 | 1290.4 | 1289.9 | 1011.2 | 1011.1 |
| tail current LN (mA) | 2.9762 | 2.9752 | 2.8944 | 2.8928 | 3.0139 | 3.0132 |
| tail current LP (mA) | 1.4963 | 1.4960 | 1.4584 | 1.4578 | 1.5240 | 1.5237 |
| f0 LN / LP (GHz) | 2.3633 / 2.3763 | 2.3636 / 2.3764 | 2.4717 / 2.4846 | 2.4720 / 2.4847 | 2.2570 / 2.2697 | 2.2572 / 2.2698 |

A tenth of the margins at the worst corners: row main 12.0 mVppd (ff_hot_lowv), tail_current_ln
4.4 uA and tail_current_lp 3.3 uA (ss_cold_highv). The largest moves are -0.41 mVppd and
-1.6 / -0.6 uA: the tail reads about 1 uA low while the tail's temperature still rises (its
thermal time constant is about 5 ns). ss_cold and ff_hot after: swing 607.35 / 1154.0 and
602.85 / 1125.6 mVppd, tail current 2.9769 / 1.4963 and 2.9565 / 1.4927 mA.

Windows of one kicked 35 ns run at tt (reltol 1e-3, before the operating-point failure of design
note 97 was found; tail current as printed, mA):

| Window (ns) | swing LN | swing LP | tail LN | tail LP |
|---|---|---|---|---|
| 27-35 | 1160.57 | 612.29 | 2.9763 | 1.4963 |
| 20-28 | 1160.52 | 612.25 | 2.9760 | 1.4962 |
| 15-23 | 1160.44 | 612.18 | 2.9756 | 1.4961 |
| 12-20 | 1160.37 | 612.06 | 2.9753 | 1.4960 |
| 12-16 | 1160.30 | 611.95 | 2.9751 | 1.4959 |
| 10-14 | 1160.18 | 611.42 | 2.9747 | 1.4958 |
| 8-12 | 1159.87 | 610.09 | 2.9744 | 1.4957 |

A ceiling of 16 ps in place of 8 ps (reltol 1e-3, 20 ns) ran osc at tt in 12.0 s against 17.7 s,
with f0 0.34% low; not taken.

## Bench current (tt, 8 samples)

| Sample | tail LN before / after (mA) | tail LP before / after (mA) | VDD current LN before / after (mA) | VDD current LP before / after (mA) |
|---|---|---|---|---|
| 1 | 2.93105 / 2.92997 | 1.48503 / 1.48467 | 4.7791 / 4.77709 | 3.34552 / 3.34481 |
| 2 | 3.00012 / 2.99903 | 1.49719 / 1.49684 | 4.84216 / 4.84013 | 3.35254 / 3.35184 |
| 3 | 3.02144 / 3.0204 | 1.53053 / 1.53017 | 4.87636 / 4.87438 | 3.39931 / 3.3986 |
| 4 | 2.97524 / 2.97417 | 1.49802 / 1.49767 | 4.79871 / 4.7967 | 3.33391 / 3.3332 |
| 5 | 3.07415 / 3.07308 | 1.54259 / 1.54222 | 4.91539 / 4.9134 | 3.39828 / 3.39756 |
| 6 | 3.06181 / 3.06074 | 1.51936 / 1.51901 | 4.87308 / 4.87106 | 3.34379 / 3.34309 |
| 7 | 3.03521 / 3.03411 | 1.4926 / 1.49226 | 4.85683 / 4.85476 | 3.32753 / 3.32684 |
| 8 | 2.98013 / 2.97906 | 1.49793 / 1.49759 | 4.77732 / 4.77531 | 3.30691 / 3.30627 |

A tenth of the mismatch rows' margins (sample 5): 7.6 uA (LN) and 3.2 uA (LP); the largest move
is -1.1 uA. At reltol 1e-3 the same decks read samples 1, 2, 5 and 6 up to 23 uA low (design
note 97).

## Bench startup (reltol 1e-4, 30 ns)

| Figure | Before (40 ns) | After (30 ns) |
|---|---|---|
| t90 ss_cold (ns) | 6.9462 | 6.9529 |
| t90 ss_cold, 8 samples (ns) | 6.8186 to 6.9527 | 6.824 to 6.9597 |
| t90 tt (ns) | 7.3641 | 7.3704 |
| t90 tt, 8 samples (ns) | 7.2336 to 7.435 | 7.24 to 7.441 |

A tenth of the row's margin is 7.3 ns.

## Bench headroom (kicked, read 12 to 20 ns, reltol 1e-4)

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| least V_CE LN / LP (mV) | 502.86 / 641.77 | 503.34 / 641.82 | 409.43 / 502.95 | 410.29 / 502.97 |
| knee V_CE LN / LP (mV) | 80.477 / 73.135 | 80.467 / 73.125 | 72.806 / 60.436 | 72.782 / 60.426 |
| margin, least (mV) | 422.39 | 422.88 | 336.62 | 337.51 |

A tenth of row tail_headroom's margin (ss_cold) is 33.7 mV.
