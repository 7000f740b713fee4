# The bias block drawn: trial runs at tt

Core (fingers merged) and tail extracted in every run. "Before" is the macro of revision 07e4d46
with the bias block's schematic and its estimated wire loads. "After" is this revision: the
bias block's extraction with its fingers merged, the wiring include `bias_wires` (VB strap, the
units' return line), the tail's local MIM on VB and X's PMOS capacitor XMCX. Trial runs are copies of a bench's run folder
with one line changed, run by ngspice alone.

## Rows before and after

`signoff sim signoff/vco.toml BENCH --corner tt` unless a corner is named.

| Bench | Figure | Before | After |
|---|---|---|---|
| tail_noise | resonance_ln_ghz / resonance_lp_ghz | 4.88 / 4.76 | 4.88 / 4.76 |
| tail_noise | suppression_db, least | 17.13 | 16.98 |
| tail_noise | inoise_1mhz_ln_pa / lp | 29.57 / 22.13 | 29.32 / 22.14 |
| tail_noise, ff_hot_lowv | resonance_ln_ghz / resonance_lp_ghz | 4.64 / 4.54 | 4.64 / 4.54 |
| tail_noise, ff_hot_lowv | suppression_db, least | 15.45 | 15.28 |
| osc | itail_ln_ma / itail_lp_ma | 2.9762 / 1.4963 | 2.9794 / 1.4992 |
| osc | swing_mvppd, least (LP) | 631.98 | 633.29 |
| osc | f0_ln_ghz / f0_lp_ghz | 2.3644 / 2.3773 | 2.3649 / 2.3773 |
| osc | CPU time, two 35 ns runs | 35 s | 51 s |
| current, 8 samples | itail_ln_ma | 2.931 to 3.0742 | 2.9223 to 3.0141 |
| current, 8 samples | itail_lp_ma | 1.485 to 1.5426 | 1.4558 to 1.5138 |
| current, 8 samples | idd_ln_ma / idd_lp_ma, largest | 4.9165 / 3.4043 | 4.8358 / 3.3625 |
| bias_loop | phase_margin_deg LN / LP | 86.96 / 77.67 | 80.76 / 69.09 |
| bias_loop | settle_1pct_ln_us / lp | 16.61 / 17.32 | 15.69 / 16.33 |

The mismatch draws change with the netlist, so the current bench's samples are other draws; LP's
least sample sits 2.2% above the row's 1.425 mA (3.5% before).

Bench bias_loop after, the other corners (LN / LP phase margin, degrees): ss_cold 89.86 / 72.40,
ff_hot 77.82 / 68.13, ss_cold_highv 77.68 / 67.06, ff_hot_lowv 96.72 / 72.48. Without XMCX they
read 86.12 / 65.38, 68.39 / 59.02, 69.79 / 58.98 and 94.94 / 64.01, and 73.30 / 61.08 at tt
(design note 82). The least before was 76.32 at ff_hot (the clean-clone run of fd1470e).

Worst over the five corners after (`signoff sim` of osc, tail_noise and bias_loop at each), against
the clean-clone run of fd1470e before:

| Row | Before | After |
|---|---|---|
| main | 536.7 mVppd, ff_hot_lowv | 537.55 mVppd, ff_hot_lowv |
| tail_current_ln | 2.8944 mA, ss_cold_highv | 2.8984 mA, ss_cold_highv |
| tail_current_lp | 1.4584 mA, ss_cold_highv | 1.4620 mA, ss_cold_highv |
| tail_noise | 15.447 dB, ff_hot_lowv | 15.278 dB, ff_hot_lowv |
| tail_resonance_ln | 5.18 GHz, ss_cold_highv | 5.18 GHz, ss_cold_highv |
| tail_resonance_lp | 4.54 GHz, ff_hot_lowv | 4.54 GHz, ff_hot_lowv |
| bias_loop_stability | 76.32 deg, ff_hot | 67.06 deg, ss_cold_highv |

`signoff run signoff/bias.toml` (the bias block's extraction as Magic writes it, core and tail
schematics): bias_main 664.99 mVppd at tt, 657.25 at ss_cold, 657.27 at ff_hot (LP the least);
tail current 2.979 / 1.499 mA at tt.

## VB strap (DR-30)

Bench osc at tt with the bias block's schematic, the strap's R and L put between it and the
tail's VB.

| Case | itail LN / LP (mA) | f0 LN / LP (GHz) | CPU |
|---|---|---|---|
| no strap (before) | 2.976 / 1.496 | 2.3644 / 2.3773 | 35 s |
| strap, 1.40 ohm and 94.4 pH | 4.208 / 3.578 | 2.3445 / 2.3569 | 462 s |
| strap, 4 pF ideal at the tail's VB | 2.976 / (not run) | | 19 s (LN) |
| strap, cap_cmim 36 x 36 um at the tail's VB | 2.976 / 1.496 | 2.3652 / 2.3773 | 32 s |

Bench tail_noise at tt with the extracted bias block and the 94.4 pH strap but no local MIM:
resonance 4.88 / 4.76 GHz, least suppression 17.01 dB. The strap does not move the resonance
rows; it sets the tail oscillating (design note 81).

## Units' return line (DR-31)

Bench tail_noise's operating point at tt (extracted bias block and tail), tail current LN / LP.

| RSR, the units' return | LN (mA) | LP (mA) |
|---|---|---|
| as drawn, 0.39 ohm of own line | 2.9688 | 1.4942 |
| 1 uohm | 2.9657 | 1.4913 |
| 0.39 ohm, then 0.6 ohm shared with 1.8 mA of other returns (1.08 mV) | 2.9878 | 1.5115 |

The drawn line moves the tail by +0.10% (LN) and +0.19% (LP) against an ideal return; a shared
trunk as in DR-31 by +0.75% and +1.35%.

## Bias loop margin

Bench bias_loop at tt (its AC runs), the extracted bias block before XMCX with one change; LN /
LP phase margin and LP unity-gain frequency. With XMCX drawn (2,500 um2): 80.76 / 69.09 degrees,
30.4 MHz.

| Case | LN (deg) | LP (deg) | LP UGF (MHz) |
|---|---|---|---|
| extraction as is | 73.30 | 61.08 | 46.1 |
| the bias block's schematic in its place | 87.08 | 77.87 | 56.7 |
| no wiring capacitance (747 capacitors removed) | 87.07 | 78.31 | 56.9 |
| no capacitance on the units' bases and Y_k (330 removed) | 85.01 | 74.93 | 53.9 |
| no capacitance from the four bases to VSS (98 to 122 fF each) | 76.43 | 70.42 | 50.4 |
| no capacitance on X | 72.22 | 59.75 | 48.6 |
| no capacitance on Y | 74.91 | 62.91 | 47.1 |
| no capacitance on GP and VBN | 73.57 | 61.88 | 47.4 |
| 5 pF ideal added at X | 78.11 | 66.48 | 35.1 |
| 10 pF ideal added at X | 81.08 | 70.42 | 28.2 |
| PMOS accumulation capacitor 240 x 5 um (24 fingers) from X to VSS | 77.61 | 65.30 | 37.3 |
| the helper's source doubled (XMPY twice) | 76.32 | 64.41 | 52.8 |
