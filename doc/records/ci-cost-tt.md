# Bench cost at tt: pushing, tuning and model before and after the cuts

Runs at tt on one machine (8 cores), core and tail extracted (fingers merged), bias and buf as
schematics, `signoff sim signoff/vco.toml BENCH --corner tt`. "Before" is each bench as at
aa4014b, "after" as in design note 94. CPU is ngspice's user time for the bench (the model
bench's transistor runs alone); the runs overlapped other work on the machine, so the CPU
ratios are indicative; the side-by-side ratio of the whole set is in design note 94.

## Whole-macro transient a corner

| Bench | Before | After |
|---|---|---|
| pushing | 16 x (27.1 + 14.2) = 661 ns | 16 x 2 x 9.3 = 297.6 ns |
| model (transistor runs) | 8 x 56 = 448 ns | 8 x 37.1 = 296.8 ns |
| tuning | 16 x 15.2 = 243 ns | 16 x 10.8 = 172.8 ns |

## CPU at tt

| Bench | Before (s) | After (s) |
|---|---|---|
| pushing | 331 | 144 |
| model, transistor runs | 189 | 107 |
| tuning | 118 | 69 |

## Pushing (MHz/V), worst of Vtune 0.2 and 0.6 a band

| Mode, band | Before | After | Change |
|---|---|---|---|
| LN 00 | 6.52 | 4.96 | -1.56 |
| LN 01 | 7.36 | 5.49 | -1.87 |
| LN 10 | 10.59 | 7.95 | -2.64 |
| LN 11 | 14.56 | 10.58 | -3.98 |
| LP 00 | 2.56 | 2.79 | +0.23 |
| LP 01 | 4.77 | 4.56 | -0.21 |
| LP 10 | 6.91 | 6.98 | +0.07 |
| LP 11 | 11.44 | 9.42 | -2.02 |

A tenth of the row's margin at tt is 4.5 MHz/V. LN band 11 at Vtune 0.2 V: fast 14.32 before
(18.52 on the step, 10.12 on the step back, the difference being the drift), 9.68 after; DC
5.74 before, 7.01 after.

## Trials on the start (LN band 11, Vtune 0.2 V, one transient each)

| Start | Tail current | f settled | Note |
|---|---|---|---|
| .ic 5 mV, gates held to 9 ns (before) | 2.974 mA | 2690.92 MHz at 25 ns | settled from about 13 ns |
| .ic 0.35 V a side, gates held to 4 ns | 2.498 mA | 2714.77 MHz at 25 ns | the operating point is taken with the tank held apart: CS and VB off for microseconds |
| 10 mA for 0.1 ns across the tank, gates held to 4 ns | 2.974 mA | 2690.97 MHz at 17 ns | within 0.1 MHz of the settled value from 8 ns |
| the same, gates held to 3 ns | 2.974 mA | 2691.03 MHz at 17 ns | |
| kick, gate servo with two 0.5 ns low-pass stages | 2.974 mA | 2690.69 MHz at 17 ns | no release jump, but each gate's average 2.3 mV off its level (0.3 to 0.45 mV with one stage): not taken |

## Pushing: trials of the two-run form (LN band 11, Vtune 0.2 V)

| Reads | Fast | DC |
|---|---|---|
| before (one run, step and back, read 3 to 6 ns after) | 14.32 | 5.74 |
| two runs, gates held to 2.5 ns, reads 3.7-5.2 and 7.2-8.7 ns | 8.59 | 4.07 |
| two runs, gates held to 2.5 ns, second read 3 to 6 ns after the step | 8.06 | 4.07 |
| two runs, gates held to 4 ns, reads 6-7.5 and 10.5-13.5 ns | 9.04 | 5.86 |
| two runs, reltol 1e-4, gates held to 2 ns, 1.5 ns reads | 9.63 | 6.47 |
| the same at reltol 1e-3 | 9.76 | 7.09 |
| as in the bench (reltol 1e-3, 2 ns reads) | 9.68 | 7.01 |

LP band 11 at Vtune 0.2 V, the 1.5 ns reads: 8.75 fast and 8.88 DC at reltol 1e-4, 8.76 and
8.88 at 1e-3, against 10.94 and 8.37 before. The 1.5 ns reads held too few whole cycles at
2.2 GHz in eight of sixteen points of a first bench run; the bench reads 2 ns.

## Tuning (tt)

| Figure | Before | After |
|---|---|---|
| f_bottom LN / LP (GHz) | 2.1796 / 2.1734 | 2.1796 / 2.1733 |
| f_top LN / LP (GHz) | 2.6912 / 2.7667 | 2.6900 / 2.7670 |
| overlap, six band pairs (MHz) | 57.30 to 92.76 | 57.29 to 92.86 |
| gate_offset LN / LP (mV) | 0.40 / 0.18 | 0.59 / 0.47 |

Kicked and read 1.2 to 4.2 ns after the release (gates held to 4 ns), the LP gate offset was
1.19 mV, more than a tenth of the row's margin above its figure before; the bench holds the
gates to 5.5 ns and reads 7.7 to 10.7 ns.

## Model bench, transistor staircase (tt)

| Figure | Before | After |
|---|---|---|
| f_error, worst of 24 compare points (%) | 0.260 | 0.283 |
| kpush_fast LN 00 / 01 / 10 / 11 (MHz/V) | 1.93 / 4.21 / 6.50 / 9.64 | 0.61 / 2.60 / 5.60 / 8.46 |
| kpush_fast LP 00 / 01 / 10 / 11 (MHz/V) | 0.37 / 2.15 / 5.17 / 8.14 | 0.61 / 2.15 / 5.12 / 7.79 |
| amplitude LN / LP (V) | 0.815 / 0.436 | 0.812 / 0.433 |
| transistor frequency at the 56 points | | within 1 MHz of before, but the first point (Vtune 1.1 V, read 2.8 to 4.6 ns after the start) within 4.6 MHz |

Staircase trials (LN and LP band 11, transistor frequency at each point against holds of 3 ns):

| Holds | VTUNE drive | Mid-range points (0.8, 0.6 V) | Pushing read |
|---|---|---|---|
| 1.45 ns, servo two-stage 2.4 mS | 50 ohm | 4 to 7 MHz low | |
| 2.1 ns, two-stage 2.4 mS | 50 ohm | 2 to 3.4 MHz low | |
| 2.1 ns, two-stage 4.8 mS | 50 ohm | within 1.4 MHz | |
| 1.45 ns, two-stage 4.8 mS | 50 ohm | 2 to 3 MHz low | |
| 1.35 ns, two-stage 4.8 mS, bench run | 50 ohm | | step and return: LN 12 to 26 MHz/V (drift) |
| 1.25 ns, the last 2.8 ns, two-stage 4.8 mS, bench run | 50 ohm | | step and return: LN 14 to 34 MHz/V (drift) |
| 1.25 ns, two-stage 4.8 mS | 5 ohm | within 0.5 MHz | the last point drifts 4 MHz in 2 ns after its release |
| 1.25 ns, one stage 2.4 mS, bench run (the bench) | 5 ohm | within 0.6 MHz of before | one step, within 1.6 MHz/V of before |

VTUNE through 50 ohm was still 6 mV (0.8 V point) off its step 1.5 ns after the edge; through
5 ohm it settles within 1 ns.

## Side by side with c5eec63 at tt, the final benches

The five costliest benches of each revision, all ten `signoff sim ... --corner tt` started
together on one machine (8 cores, 12 ngspice processes), revision 3eb372c (the four leaves
extracted) against c5eec63 (core and tail extracted). User CPU seconds.

| Bench | c5eec63 | 3eb372c | Ratio |
|---|---|---|---|
| phase_noise | 551.4 | 250.4 | 0.45 |
| pushing | 283.1 | 118.7 | 0.42 |
| model | 185.5 | 112.5 | 0.61 |
| system | 155.0 | 74.0 | 0.48 |
| tuning | 106.4 | 72.0 | 0.68 |
| sum | 1281.6 | 627.6 | 0.49 |
