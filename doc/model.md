# Verilog-A model

`model/vco.va`, module `vco_model`, ports `outp outn vdd vss vtune en_tail ln b1 b0`
(electrical; `ln`, a Verilog-A keyword, is the escaped name `\ln`). `make model` compiles it
with OpenVAF to `build/model/vco.osdi`, which `[spice] osdi` in `signoff/vco.toml` loads.

## Equations

Logic pins become weights w = (1 + tanh((V - vth) / vsw)) / 2 (vth 0.6 V, vsw 10 mV), so a
pin change is smooth and no event is needed.

| Quantity | Equation |
|---|---|
| tuning voltage | Vt = V(vtune) - V(vdd) + vnom (VDD-referred, as the application drives it) |
| tuning curve, each band and mode | f_bm(Vt) = c0 + c1 x + c2 x^2 + c3 x^3, x = Vt - 0.6 V |
| band and mode | bilinear in w1, w0 over the four bands, then w_ln between the modes |
| supply low-pass (gates' charge) | tau_g du/dt + u = V(vdd) - vnom, tau_g = R_b C_g = 12 us |
| frequency | f = f_bm(Vt) + k_dc (V(vdd) - vnom) + (k_fast - k_dc)(V(vdd) - vnom - u) + K_I di_tail |
| phase (cycles) | dphi/dt = f |
| amplitude | tau da/dt + a = w_en A_mode, tau = tau_on with en_tail high, tau_off low |
| outputs | V(outp) - V(vdd) = a sin(2 pi phi) / 2, V(outn) - V(vdd) = -a sin(2 pi phi) / 2 |

A supply step thus moves the frequency by k_fast at once (the varactor gates hold their
charge) and relaxes to k_dc with the gates' time constant (architecture, section 2a). The
low-pass state u is held as the offset from vnom, so a `uic` start has the gates charged at
vnom.

Hazard: ngspice's trapezoidal rule, started from `uic`, rings in the phase node's derivative
until the next breakpoint, and the time step then falls about fivefold (1 us at tmax 5 ps
took 100 s in place of 0.3 s). Decks of the model run with `.options method=gear`, or give a
source a corner early in the run. Always give tmax: the output is no charge, so the step
control never sees it.

## What is fitted where

| Parameter | Source |
|---|---|
| c0 to c3, each band and mode | bench model at the corner: Vtune 1.1, 0.8, 0.4 and 0.1 V (a cubic through four points) |
| k_fast (`<mode><band>_kf`), each band and mode | bench model: 30 mV step inward at Vtune 0.2 V, read 2 to 5 ns after the 1 ns edge |
| a_ln, a_lp | bench model: median half peak-to-peak of v(outp) - v(outn) over the mode's points |
| k_dc | not fitted: 10 MHz/V, the worst DC figure of bench pushing at tt |
| tau_g | not fitted: 4 Mohm R_b and about 3 pF at the gate |
| K_I | not fitted: 55 GHz/A, the largest magnitude of bench phase_noise at tt; di_tail defaults to 0 |
| tau_on, tau_off | not fitted: 3 ns, bench startup's t90 of 6.9 ns over ln 10 |

The defaults in `model/vco.va` are the fit of bench model at tt (core and tail extracted),
so a bench with no fit of its own can use the model as is.

## Benches

`benches/model_tran.sp` runs the whole macro on transistors (top/vco.spice, the harness and
the CML divider, pins through kit buffers), one transient per band and mode. VTUNE steps
through the harness's 10 pF from 50 ohm (0.5 ns) along a staircase 1.1, 1.0, 0.8, 0.6, 0.4,
0.1, 0.2 V; before each read the gates are pulled to their bias levels as in the gate-start
fixture, and the pull fades out over 1 ns, 0.5 ns before a 2.5 ns read. The run ends with VDD stepped
30 mV inward. `meas/model_bench.py` drives both command benches:

- `model`: fits the model, runs it at every staircase point of every band and mode
  (`model-tuning.sp`), prints `f_error_pct` at Vtune 0.2, 0.6 and 1.0 V, prints
  `kpush_fast_mhz_v` (magnitude of each fitted k_fast), and runs the model at a constant
  frequency for 1 us (tmax 5 ps) to print `phase_error_cycles` against the ideal phase.
  It leaves `model-tuning.csv` (frequency against Vtune, transistor, model and fit, each
  band and mode) and `model-card.spice` in the run folder for the datasheet.
- `spur`: the same deck in LN band 11 alone (the worst fast pushing), the model with a
  20 mVpp, 50 MHz pulse of 0.3 ns edges through 1 ohm into 10 pF on its VDD (VTUNE stacked
  on VDD at 0.2 V), 1.1 us; `spur_dbc` is the largest tone within f0 +- 50% outside f0 +-
  5 MHz against the carrier, each summed over its window lobe (Blackman-Harris, 1 us).

## Results

Each from one `signoff sim signoff/vco.toml BENCH --corner CORNER` run; core and tail
extracted, bias and buf schematic; model figures are the compiled model in ngspice.

| Bench, corner | Figure | Value | Row |
|---|---|---|---|
| model, tt | f_error_pct, worst of 24 | 0.261% | <= 1.5% |
| model, tt | phase_error_cycles (2,260 cycles) | 2.0e-5 | <= 1e-3 |
| model, tt | kpush_fast_mhz_v, worst (LN band 11) | 25.8 MHz/V | <= 60 |
| model, tt | amplitude, differential peak | LN 0.814 V, LP 0.435 V | |
| spur, tt | spur_dbc (50 MHz offset) | -49.7 dBc | <= -50, stretch: missed |
| spur, tt | kpush_fast_ln11_mhz_v | 25.8 MHz/V | |
| model, ff_hot | f_error_pct, worst of 24 | 0.193% | <= 1.5% |
| model, ff_hot | phase_error_cycles | 2.3e-5 | <= 1e-3 |
| model, ff_hot | kpush_fast_mhz_v, worst (LN band 11) | 25.4 MHz/V | <= 60 |
| model, ff_hot | amplitude, differential peak | LN 0.811 V, LP 0.440 V | |
| spur, ff_hot | spur_dbc (50 MHz offset) | -49.8 dBc | <= -50, stretch: missed |
| spur, ff_hot | kpush_fast_ln11_mhz_v | 25.4 MHz/V | |
| model, ss_cold_highv | f_error_pct, worst of 24 | 0.252% | <= 1.5% |
| model, ss_cold_highv | phase_error_cycles | 2.3e-5 | <= 1e-3 |
| model, ss_cold_highv | kpush_fast_mhz_v, worst (LN band 11) | 24.3 MHz/V | <= 60 |
| model, ss_cold_highv | amplitude, differential peak | LN 0.886 V, LP 0.486 V | |
| model, ss_cold | f_error_pct, worst of 24 | 0.243% | <= 1.5% |
| model, ss_cold | phase_error_cycles | 2.4e-5 | <= 1e-3 |
| model, ss_cold | kpush_fast_mhz_v, worst (LN band 11) | 21.2 MHz/V | <= 60 |
| model, ss_cold | amplitude, differential peak | LN 0.802 V, LP 0.419 V | |
| model, ff_hot_lowv | f_error_pct, worst of 24 | 0.155% | <= 1.5% |
| model, ff_hot_lowv | phase_error_cycles | 1.7e-5 | <= 1e-3 |
| model, ff_hot_lowv | kpush_fast_mhz_v, worst (LN band 11) | 23.6 MHz/V | <= 60 |
| model, ff_hot_lowv | amplitude, differential peak | LN 0.731 V, LP 0.381 V | |
| spur, ss_cold | spur_dbc / kpush_fast_ln11_mhz_v | -51.4 dBc / 21.2 MHz/V | met |
| spur, ss_cold_highv | spur_dbc / kpush_fast_ln11_mhz_v | -50.2 dBc / 24.3 MHz/V | met |
| spur, ff_hot_lowv | spur_dbc / kpush_fast_ln11_mhz_v | -50.4 dBc / 23.6 MHz/V | met |

`make spur-sweep` (outside CI) runs the model alone with its typical-corner defaults and
records the spur against the ripple's frequency in `doc/records/spur-sweep-tt.md`: -35.7 dBc
at 10 MHz, -49.7 at 50 MHz, -61.7 at 200 MHz, falling 20 dB a decade because the model's
fast pushing is flat from the gates' corner (13 kHz) upwards. The transistors' pushing
between 10 kHz and a few MHz is not measured (design note 52), so the low end of that record
is the model's assumption.

Cost, ngspice CPU time of the transistor runs (the model runs take about 2 s): bench model
334 to 395 s a corner over the five corners (355 s at tt; two decks side by side, 176 to 215 s wall); bench spur 48 to
55 s a corner. Each transient is 56 ns; the extracted core costs about 0.8 to 1.1 CPU-seconds a
nanosecond, so the 56 points of bench model (7 Vtune points, 4 bands, 2 modes) set its cost.

The fast pushing is 6 to 14% below bench pushing's (27.4 MHz/V at tt, 29.4 at ff_hot, LN
band 11), which reads 3 to 9 ns after the step and cancels the drift of both step directions;
ours is one step inward, read 2 to 5 ns after it, with the drift left in. A spur of -49.7 dBc
from 25.8 MHz/V matches small-index FM: the ripple's 12.7 mV fundamental gives a deviation of
327 kHz, beta = 6.5e-3, and each sideband beta / 2 = -49.7 dBc.
