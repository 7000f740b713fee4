# Crossings

Each block's shortest bench run once at the crossings of the specification's ranges
(architecture section 8), nominal (no mismatch), by `make crossings` with the configuration
`signoff/crossings/vco.toml`, which CI does not run. Written by `signoff/crossings/record.py`
from the runs' own output and netlists. A first run on the schematic missed the tail current
at tt_cold_wcs (3.160 mA in LN, 1.576 mA in LP); design note 39 mended it. On the four drawn
blocks, bench headroom gave no value at any crossing: it reads the tail device's temperature
node by a name the extraction no longer gives it (design note 98). signoff words a row "on the
schematic" while any cell is a schematic, here the kit's pin buffers.

| Crossing | Process | VDD (V) | Temp (C) | Passives and HBT |
|---|---|---|---|---|
| ss_hot_lowv | ss | 1.14 | 105 | wcs |
| ff_cold_highv | ff | 1.26 | -40 | bcs |
| tt_cold, tt_cold_wcs, tt_cold_bcs | tt | 1.20 | -40 | typical, wcs, bcs |
| tt_hot, tt_hot_wcs, tt_hot_bcs | tt | 1.20 | 105 | typical, wcs, bcs |

## Netlists

- bias_loop: core, bias, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); wiring includes bias_wires, core_wires
- headroom: core, bias, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); wiring includes bias_wires, core_wires; the kit's sg13g2_buf_2 as schematic
- osc: core, bias, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); wiring includes bias_wires, core_wires; the kit's sg13g2_buf_2 as schematic
- startup: core, bias, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); wiring includes bias_wires, core_wires; the kit's sg13g2_buf_2 as schematic
- tail_noise: bias extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); wiring includes bias_wires, core_wires; the kit's sg13g2_buf_1 as schematic

## Key figures

| Crossing | Swing, least (mVppd) | I_tail LN (mA) | I_tail LP (mA) | t90 LP (ns) | V_CE margin (mV) | Suppression (dB) | Phase margin (deg) | Settling LP (us) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_lowv | 543.5 | 2.981 | 1.502 | 8.793 | no value | 15.36 | 71.2 | 15.84 |
| ff_cold_highv | 667.7 | 2.938 | 1.483 | 6.581 | no value | 18.34 | 68.2 | 15.93 |
| tt_cold | 637 | 2.971 | 1.495 | 6.828 | no value | 18.54 | 69.55 | 17.54 |
| tt_cold_wcs | 605.4 | 3.029 | 1.522 | 7.062 | no value | 18.48 | 71.42 | 19.15 |
| tt_cold_bcs | 669.9 | 2.897 | 1.462 | 6.656 | no value | 18.31 | 67.73 | 15.65 |
| tt_hot | 575.3 | 2.99 | 1.505 | 8.547 | no value | 15.55 | 69.16 | 15.17 |
| tt_hot_wcs | 541.6 | 3.029 | 1.525 | 9.121 | no value | 15.36 | 71.08 | 15.96 |
| tt_hot_bcs | 609.1 | 2.927 | 1.478 | 8.108 | no value | 15.57 | 67.52 | 13.95 |

## Rows at the crossings

- bias_loop_stability, met: 67.5202 deg (at least 60) at tt_hot_bcs; 16 values from 67.52 to 91.808
- tail_headroom, not measured: 8 of 8 runs gave no value: at ss_hot_lowv, ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/ss_hot_lowv/run.log
- main_typical, met on the schematic: 541.584 mVppd (at least 400) at tt_hot_wcs; 16 values from 541.58 to 1232.7
- main, met on the schematic: 541.584 mVppd (at least 400) at tt_hot_wcs; 16 values from 541.58 to 1232.7
- tail_current_ln, met on the schematic: 2.89714 mA (at least 2.85, at most 3.15) at tt_cold_bcs; 8 values from 2.8971 to 3.0294
- tail_current_lp, met on the schematic: 1.46209 mA (at least 1.425, at most 1.575) at tt_cold_bcs; 8 values from 1.4621 to 1.5247
- tail_current_ln_tt_cold_wcs, met on the schematic: 2.89714 mA (at least 2.85, at most 3.15) at tt_cold_bcs; 8 values from 2.8971 to 3.0294
- tail_current_lp_tt_cold_wcs, met on the schematic: 1.46209 mA (at least 1.425, at most 1.575) at tt_cold_bcs; 8 values from 1.4621 to 1.5247
- startup, met on the schematic: 9.12056 ns (at most 80) at tt_hot_wcs; 8 values from 6.5813 to 9.1206
- tail_noise, met on the schematic: 15.356 dB (at least 8) at ss_hot_lowv; 16 values from 15.356 to 22.048
- tail_resonance_ln, met on the schematic: 5.16 GHz (at least 4.47, at most 5.31) at tt_cold_bcs; 8 values from 4.66 to 5.16
- tail_resonance_lp, met on the schematic: 4.54 GHz (at least 4.47, at most 5.31) at ss_hot_lowv; 8 values from 4.54 to 5.02

## Failed runs

- headroom at ss_hot_lowv: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/ss_hot_lowv/run.log
- headroom at ff_cold_highv: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/ff_cold_highv/run.log
- headroom at tt_cold: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_cold/run.log
- headroom at tt_cold_wcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_cold_wcs/run.log
- headroom at tt_cold_bcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_cold_bcs/run.log
- headroom at tt_hot: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_hot/run.log
- headroom at tt_hot_wcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_hot_wcs/run.log
- headroom at tt_hot_bcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_hot_bcs/run.log

## Every figure

- bias_loop, ss_hot_lowv: phase_margin_deg=71.201..91.808, ugf_ln_mhz=4.4294, dc_gain_ln_db=29.819, dc_phase_ln_deg=-0.0028308, settle_1pct_ln_us=15.7, ugf_lp_mhz=22.049, dc_gain_lp_db=46.479, dc_phase_lp_deg=-0.0033028, settle_1pct_lp_us=15.835
- bias_loop, ff_cold_highv: phase_margin_deg=68.2..78.837, ugf_ln_mhz=22.102, dc_gain_ln_db=60.469, dc_phase_ln_deg=-0.026918, settle_1pct_ln_us=15.308, ugf_lp_mhz=38.442, dc_gain_lp_db=72.889, dc_phase_lp_deg=-0.067217, settle_1pct_lp_us=15.927
- bias_loop, tt_cold: phase_margin_deg=69.549..81.995, ugf_ln_mhz=17.183, dc_gain_ln_db=50.881, dc_phase_ln_deg=-0.01198, settle_1pct_ln_us=16.836, ugf_lp_mhz=34.157, dc_gain_lp_db=62.67, dc_phase_lp_deg=-0.024524, settle_1pct_lp_us=17.544
- bias_loop, tt_cold_wcs: phase_margin_deg=71.415..85.622, ugf_ln_mhz=12.664, dc_gain_ln_db=43.315, dc_phase_ln_deg=-0.0061265, settle_1pct_ln_us=18.362, ugf_lp_mhz=30.123, dc_gain_lp_db=56.517, dc_phase_lp_deg=-0.013684, settle_1pct_lp_us=19.153
- bias_loop, tt_cold_bcs: phase_margin_deg=67.732..79.222, ugf_ln_mhz=21.272, dc_gain_ln_db=59.196, dc_phase_ln_deg=-0.024753, settle_1pct_ln_us=15.084, ugf_lp_mhz=38.438, dc_gain_lp_db=71.539, dc_phase_lp_deg=-0.057567, settle_1pct_lp_us=15.649
- bias_loop, tt_hot: phase_margin_deg=69.159..80.026, ugf_ln_mhz=14.019, dc_gain_ln_db=47.229, dc_phase_ln_deg=-0.0081397, settle_1pct_ln_us=14.604, ugf_lp_mhz=26.428, dc_gain_lp_db=51.981, dc_phase_lp_deg=-0.0066047, settle_1pct_lp_us=15.169
- bias_loop, tt_hot_wcs: phase_margin_deg=71.075..86.31, ugf_ln_mhz=7.7761, dc_gain_ln_db=36.384, dc_phase_ln_deg=-0.0037056, settle_1pct_ln_us=15.568, ugf_lp_mhz=22.565, dc_gain_lp_db=49.922, dc_phase_lp_deg=-0.0067553, settle_1pct_lp_us=15.965
- bias_loop, tt_hot_bcs: phase_margin_deg=67.52..77.397, ugf_ln_mhz=17.782, dc_gain_ln_db=52.609, dc_phase_ln_deg=-0.010932, settle_1pct_ln_us=13.506, ugf_lp_mhz=29.974, dc_gain_lp_db=52.413, dc_phase_lp_deg=-0.0057508, settle_1pct_lp_us=13.95
- headroom, ss_hot_lowv: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/ss_hot_lowv/run.log
- headroom, ff_cold_highv: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/ff_cold_highv/run.log
- headroom, tt_cold: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_cold/run.log
- headroom, tt_cold_wcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_cold_wcs/run.log
- headroom, tt_cold_bcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_cold_bcs/run.log
- headroom, tt_hot: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_hot/run.log
- headroom, tt_hot_wcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_hot_wcs/run.log
- headroom, tt_hot_bcs: ngspice: Error: no such vector xh.xdut.xt.x20.t, Error: Wrong format in line 'alterparam dtk=' and 4 more; see build/crossings/headroom/spec/headroom/tt_hot_bcs/run.log
- osc, ss_hot_lowv: transients=2, f0_ln_ghz=2.3071, fdiv_ln_ghz=1.1535, tank_ln_mvppd=1445.8, f0_lp_ghz=2.3112, fdiv_lp_ghz=1.1556, tank_lp_mvppd=732.13, swing_mvppd=543.45..1050.7, itail_ln_ma=2.9807, itail_lp_ma=1.5025
- osc, ff_cold_highv: transients=2, f0_ln_ghz=2.4177, fdiv_ln_ghz=1.2089, tank_ln_mvppd=1631.1, f0_lp_ghz=2.4398, fdiv_lp_ghz=1.2199, tank_lp_mvppd=887.84, swing_mvppd=667.68..1225, itail_ln_ma=2.9379, itail_lp_ma=1.4829
- osc, tt_cold: transients=2, f0_ln_ghz=2.3739, fdiv_ln_ghz=1.1869, tank_ln_mvppd=1591.5, f0_lp_ghz=2.384, fdiv_lp_ghz=1.192, tank_lp_mvppd=840.08, swing_mvppd=637.03..1200.4, itail_ln_ma=2.9715, itail_lp_ma=1.4954
- osc, tt_cold_wcs: transients=2, f0_ln_ghz=2.3098, fdiv_ln_ghz=1.1549, tank_ln_mvppd=1528.3, f0_lp_ghz=2.3159, fdiv_lp_ghz=1.158, tank_lp_mvppd=792.08, swing_mvppd=605.38..1163.5, itail_ln_ma=3.0292, itail_lp_ma=1.5224
- osc, tt_cold_bcs: transients=2, f0_ln_ghz=2.4439, fdiv_ln_ghz=1.222, tank_ln_mvppd=1653.1, f0_lp_ghz=2.4588, fdiv_lp_ghz=1.2294, tank_lp_mvppd=891.9, swing_mvppd=669.94..1232.7, itail_ln_ma=2.8971, itail_lp_ma=1.4621
- osc, tt_hot: transients=2, f0_ln_ghz=2.3477, fdiv_ln_ghz=1.1739, tank_ln_mvppd=1508.7, f0_lp_ghz=2.3615, fdiv_lp_ghz=1.1807, tank_lp_mvppd=782.17, swing_mvppd=575.34..1099.9, itail_ln_ma=2.9898, itail_lp_ma=1.5052
- osc, tt_hot_wcs: transients=2, f0_ln_ghz=2.2857, fdiv_ln_ghz=1.1428, tank_ln_mvppd=1439.2, f0_lp_ghz=2.2943, fdiv_lp_ghz=1.1471, tank_lp_mvppd=729.97, swing_mvppd=541.58..1059.8, itail_ln_ma=3.0294, itail_lp_ma=1.5247
- osc, tt_hot_bcs: transients=2, f0_ln_ghz=2.4158, fdiv_ln_ghz=1.2079, tank_ln_mvppd=1573.7, f0_lp_ghz=2.4354, fdiv_lp_ghz=1.2177, tank_lp_mvppd=836.65, swing_mvppd=609.1..1133.5, itail_ln_ma=2.927, itail_lp_ma=1.478
- startup, ss_hot_lowv: transients=1, t90_ns=8.7929
- startup, ff_cold_highv: transients=1, t90_ns=6.5813
- startup, tt_cold: transients=1, t90_ns=6.8276
- startup, tt_cold_wcs: transients=1, t90_ns=7.0622
- startup, tt_cold_bcs: transients=1, t90_ns=6.656
- startup, tt_hot: transients=1, t90_ns=8.5467
- startup, tt_hot_wcs: transients=1, t90_ns=9.1206
- startup, tt_hot_bcs: transients=1, t90_ns=8.1084
- tail_noise, ss_hot_lowv: itail_ma=1.4959..2.9655, icmatch_pct=-0.011365..-0.0053953, transients=0, resonance_ln_ghz=4.66, inoise_1mhz_ln_pa=35.067, resonance_lp_ghz=4.54, inoise_1mhz_lp_pa=24.309, suppression_db=15.356..19.024
- tail_noise, ff_cold_highv: itail_ma=1.4766..2.9259, icmatch_pct=-0.027089..-0.010595, transients=0, resonance_ln_ghz=5.14, inoise_1mhz_ln_pa=27.147, resonance_lp_ghz=5, inoise_1mhz_lp_pa=21.127, suppression_db=18.337..21.946
- tail_noise, tt_cold: itail_ma=1.4916..2.963, icmatch_pct=-0.020587..-0.0026817, transients=0, resonance_ln_ghz=4.92, inoise_1mhz_ln_pa=25.694, resonance_lp_ghz=4.8, inoise_1mhz_lp_pa=20.067, suppression_db=18.538..22.048
- tail_noise, tt_cold_wcs: itail_ma=1.5183..3.0197, icmatch_pct=0.0013173..0.008279, transients=0, resonance_ln_ghz=4.7, inoise_1mhz_ln_pa=25.139, resonance_lp_ghz=4.62, inoise_1mhz_lp_pa=19.457, suppression_db=18.485..21.848
- tail_noise, tt_cold_bcs: itail_ma=1.4584..2.8892, icmatch_pct=0.013714..0.013845, transients=0, resonance_ln_ghz=5.16, inoise_1mhz_ln_pa=27.379, resonance_lp_ghz=5.02, inoise_1mhz_lp_pa=21.296, suppression_db=18.312..21.925
- tail_noise, tt_hot: itail_ma=1.4987..2.9768, icmatch_pct=-0.0013437..0.010009, transients=0, resonance_ln_ghz=4.84, inoise_1mhz_ln_pa=32.98, resonance_lp_ghz=4.7, inoise_1mhz_lp_pa=23.969, suppression_db=15.548..19.322
- tail_noise, tt_hot_wcs: itail_ma=1.5167..3.0131, icmatch_pct=-0.0059339..0.0092929, transients=0, resonance_ln_ghz=4.66, inoise_1mhz_ln_pa=35.142, resonance_lp_ghz=4.54, inoise_1mhz_lp_pa=24.24, suppression_db=15.358..19.025
- tail_noise, tt_hot_bcs: itail_ma=1.4722..2.9157, icmatch_pct=-0.0061735..0.012227, transients=0, resonance_ln_ghz=5.06, inoise_1mhz_ln_pa=33.225, resonance_lp_ghz=4.9, inoise_1mhz_lp_pa=24.754, suppression_db=15.567..19.278
