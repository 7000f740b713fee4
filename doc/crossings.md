# Crossings

Each block's shortest bench run once at the crossings of the specification's ranges
(architecture section 8), nominal (no mismatch), by `make crossings` with the configuration
`signoff/crossings/vco.toml`, which CI does not run. Written by `signoff/crossings/record.py`
from the runs' own output and netlists. A first run on the schematic missed the tail current
at tt_cold_wcs (3.160 mA in LN, 1.576 mA in LP); design note 39 mended it. A first run on the
four drawn blocks gave no headroom value at any crossing (design note 98). The runs below are
all five benches of one `make crossings` on revision 637ed7c, after the fixes of design notes
98 to 100. signoff words a row "on the schematic" while any cell is a schematic, here the
kit's pin buffers.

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
| ss_hot_lowv | 543.2 | 2.98 | 1.502 | 8.799 | 350.9 | 15.36 | 71.2 | 15.84 |
| ff_cold_highv | 667.4 | 2.937 | 1.482 | 6.589 | 496.2 | 18.34 | 68.2 | 15.93 |
| tt_cold | 636.7 | 2.97 | 1.495 | 6.835 | 428.2 | 18.54 | 69.55 | 17.54 |
| tt_cold_wcs | 605.1 | 3.028 | 1.522 | 7.069 | 423.9 | 18.48 | 71.42 | 19.15 |
| tt_cold_bcs | 669.6 | 2.896 | 1.462 | 6.663 | 434.2 | 18.31 | 67.73 | 15.65 |
| tt_hot | 575 | 2.989 | 1.505 | 8.553 | 412.4 | 15.55 | 69.16 | 15.17 |
| tt_hot_wcs | 541.3 | 3.029 | 1.524 | 9.126 | 411.4 | 15.36 | 71.08 | 15.96 |
| tt_hot_bcs | 608.8 | 2.926 | 1.478 | 8.114 | 416.6 | 15.57 | 67.52 | 13.95 |

## Rows at the crossings

- bias_loop_stability, met: 67.5202 deg (at least 60) at tt_hot_bcs; 16 values from 67.52 to 91.808
- tail_headroom, met on the schematic: 350.868 mV (at least 0) at ss_hot_lowv; 16 values from 350.87 to 663.19
- main_typical, met on the schematic: 541.275 mVppd (at least 400) at tt_hot_wcs; 16 values from 541.27 to 1232.4
- main, met on the schematic: 541.275 mVppd (at least 400) at tt_hot_wcs; 16 values from 541.27 to 1232.4
- tail_current_ln, met on the schematic: 2.8958 mA (at least 2.85, at most 3.15) at tt_cold_bcs; 8 values from 2.8958 to 3.0286
- tail_current_lp, met on the schematic: 1.46162 mA (at least 1.425, at most 1.575) at tt_cold_bcs; 8 values from 1.4616 to 1.5245
- tail_current_ln_tt_cold_wcs, met on the schematic: 2.8958 mA (at least 2.85, at most 3.15) at tt_cold_bcs; 8 values from 2.8958 to 3.0286
- tail_current_lp_tt_cold_wcs, met on the schematic: 1.46162 mA (at least 1.425, at most 1.575) at tt_cold_bcs; 8 values from 1.4616 to 1.5245
- startup, met on the schematic: 9.12566 ns (at most 80) at tt_hot_wcs; 8 values from 6.5889 to 9.1257
- tail_noise, met on the schematic: 15.356 dB (at least 8) at ss_hot_lowv; 16 values from 15.356 to 22.048
- tail_resonance_ln, met on the schematic: 5.16 GHz (at least 4.47, at most 5.31) at tt_cold_bcs; 8 values from 4.66 to 5.16
- tail_resonance_lp, met on the schematic: 4.54 GHz (at least 4.47, at most 5.31) at ss_hot_lowv; 8 values from 4.54 to 5.02

## Failed runs

None.

## Every figure

- bias_loop, ss_hot_lowv: phase_margin_deg=71.201..91.808, ugf_ln_mhz=4.4294, dc_gain_ln_db=29.82, dc_phase_ln_deg=-0.0028308, settle_1pct_ln_us=15.7, ugf_lp_mhz=22.049, dc_gain_lp_db=46.479, dc_phase_lp_deg=-0.0033028, settle_1pct_lp_us=15.835
- bias_loop, ff_cold_highv: phase_margin_deg=68.2..78.837, ugf_ln_mhz=22.102, dc_gain_ln_db=60.469, dc_phase_ln_deg=-0.026918, settle_1pct_ln_us=15.308, ugf_lp_mhz=38.442, dc_gain_lp_db=72.889, dc_phase_lp_deg=-0.067217, settle_1pct_lp_us=15.927
- bias_loop, tt_cold: phase_margin_deg=69.549..81.995, ugf_ln_mhz=17.183, dc_gain_ln_db=50.881, dc_phase_ln_deg=-0.01198, settle_1pct_ln_us=16.836, ugf_lp_mhz=34.157, dc_gain_lp_db=62.67, dc_phase_lp_deg=-0.024524, settle_1pct_lp_us=17.544
- bias_loop, tt_cold_wcs: phase_margin_deg=71.415..85.622, ugf_ln_mhz=12.664, dc_gain_ln_db=43.315, dc_phase_ln_deg=-0.0061265, settle_1pct_ln_us=18.362, ugf_lp_mhz=30.123, dc_gain_lp_db=56.517, dc_phase_lp_deg=-0.013684, settle_1pct_lp_us=19.153
- bias_loop, tt_cold_bcs: phase_margin_deg=67.732..79.222, ugf_ln_mhz=21.272, dc_gain_ln_db=59.196, dc_phase_ln_deg=-0.024753, settle_1pct_ln_us=15.084, ugf_lp_mhz=38.438, dc_gain_lp_db=71.539, dc_phase_lp_deg=-0.057567, settle_1pct_lp_us=15.649
- bias_loop, tt_hot: phase_margin_deg=69.159..80.026, ugf_ln_mhz=14.019, dc_gain_ln_db=47.229, dc_phase_ln_deg=-0.0081397, settle_1pct_ln_us=14.604, ugf_lp_mhz=26.428, dc_gain_lp_db=51.981, dc_phase_lp_deg=-0.0066047, settle_1pct_lp_us=15.169
- bias_loop, tt_hot_wcs: phase_margin_deg=71.075..86.31, ugf_ln_mhz=7.7761, dc_gain_ln_db=36.384, dc_phase_ln_deg=-0.0037056, settle_1pct_ln_us=15.568, ugf_lp_mhz=22.565, dc_gain_lp_db=49.922, dc_phase_lp_deg=-0.0067553, settle_1pct_lp_us=15.965
- bias_loop, tt_hot_bcs: phase_margin_deg=67.52..77.397, ugf_ln_mhz=17.782, dc_gain_ln_db=52.609, dc_phase_ln_deg=-0.010932, settle_1pct_ln_us=13.506, ugf_lp_mhz=29.974, dc_gain_lp_db=52.413, dc_phase_lp_deg=-0.0057508, settle_1pct_lp_us=13.95
- headroom, ss_hot_lowv: vbop=0.81664..0.92365, dtop=1.045..1.6272, transients=2, vce_min_ln_mv=450.82, vce_knee_ln_mv=99.955, vce_min_lp_mv=570.26, vce_knee_lp_mv=92.66, vce_margin_mv=350.87..477.6
- headroom, ff_cold_highv: vbop=0.92593..1.0109, dtop=1.2836..2.0911, transients=2, vce_min_ln_mv=560.47, vce_knee_ln_mv=64.264, vce_min_lp_mv=720.33, vce_knee_lp_mv=57.142, vce_margin_mv=496.2..663.19
- headroom, tt_cold: vbop=0.93733..1.0291, dtop=1.121..1.7951, transients=2, vce_min_ln_mv=496.82, vce_knee_ln_mv=68.611, vce_min_lp_mv=610.03, vce_knee_lp_mv=58.773, vce_margin_mv=428.21..551.26
- headroom, tt_cold_wcs: vbop=0.95109..1.0503, dtop=1.1254..1.7963, transients=2, vce_min_ln_mv=497.31, vce_knee_ln_mv=73.375, vce_min_lp_mv=599.37, vce_knee_lp_mv=60.647, vce_margin_mv=423.93..538.72
- headroom, tt_cold_bcs: vbop=0.9248..1.0089, dtop=1.1111..1.7862, transients=2, vce_min_ln_mv=498.15, vce_knee_ln_mv=63.931, vce_min_lp_mv=621.65, vce_knee_lp_mv=57.025, vce_margin_mv=434.22..564.62
- headroom, tt_hot: vbop=0.80085..0.90258, dtop=1.2208..1.9409, transients=2, vce_min_ln_mv=508.8, vce_knee_ln_mv=96.358, vce_min_lp_mv=679.88, vce_knee_lp_mv=91.312, vce_margin_mv=412.44..588.56
- headroom, tt_hot_wcs: vbop=0.81822..0.92668, dtop=1.2235..1.94, transients=2, vce_min_ln_mv=511.79, vce_knee_ln_mv=100.38, vce_min_lp_mv=670.52, vce_knee_lp_mv=92.717, vce_margin_mv=411.41..577.8
- headroom, tt_hot_bcs: vbop=0.78545..0.87974, dtop=1.2118..1.9325, transients=2, vce_min_ln_mv=509.09, vce_knee_ln_mv=92.533, vce_min_lp_mv=688.66, vce_knee_lp_mv=90.066, vce_margin_mv=416.56..598.59
- osc, ss_hot_lowv: transients=2, f0_ln_ghz=2.3073, fdiv_ln_ghz=1.1536, tank_ln_mvppd=1445.7, f0_lp_ghz=2.3112, fdiv_lp_ghz=1.1556, tank_lp_mvppd=731.81, swing_mvppd=543.18..1050.5, itail_ln_ma=2.9797, itail_lp_ma=1.5022
- osc, ff_cold_highv: transients=2, f0_ln_ghz=2.4181, fdiv_ln_ghz=1.209, tank_ln_mvppd=1630.8, f0_lp_ghz=2.4399, fdiv_lp_ghz=1.2199, tank_lp_mvppd=887.46, swing_mvppd=667.36..1224.8, itail_ln_ma=2.9367, itail_lp_ma=1.4824
- osc, tt_cold: transients=2, f0_ln_ghz=2.3742, fdiv_ln_ghz=1.1871, tank_ln_mvppd=1591.2, f0_lp_ghz=2.384, fdiv_lp_ghz=1.192, tank_lp_mvppd=839.73, swing_mvppd=636.73..1200.1, itail_ln_ma=2.9702, itail_lp_ma=1.4949
- osc, tt_cold_wcs: transients=2, f0_ln_ghz=2.31, fdiv_ln_ghz=1.155, tank_ln_mvppd=1528, f0_lp_ghz=2.316, fdiv_lp_ghz=1.158, tank_lp_mvppd=791.76, swing_mvppd=605.09..1163.2, itail_ln_ma=3.028, itail_lp_ma=1.522
- osc, tt_cold_bcs: transients=2, f0_ln_ghz=2.4443, fdiv_ln_ghz=1.2222, tank_ln_mvppd=1652.7, f0_lp_ghz=2.4589, fdiv_lp_ghz=1.2294, tank_lp_mvppd=891.49, swing_mvppd=669.59..1232.4, itail_ln_ma=2.8958, itail_lp_ma=1.4616
- osc, tt_hot: transients=2, f0_ln_ghz=2.348, fdiv_ln_ghz=1.174, tank_ln_mvppd=1508.5, f0_lp_ghz=2.3616, fdiv_lp_ghz=1.1807, tank_lp_mvppd=781.79, swing_mvppd=575.04..1099.7, itail_ln_ma=2.9889, itail_lp_ma=1.5049
- osc, tt_hot_wcs: transients=2, f0_ln_ghz=2.2859, fdiv_ln_ghz=1.1429, tank_ln_mvppd=1439.1, f0_lp_ghz=2.2944, fdiv_lp_ghz=1.1471, tank_lp_mvppd=729.6, swing_mvppd=541.27..1059.7, itail_ln_ma=3.0286, itail_lp_ma=1.5245
- osc, tt_hot_bcs: transients=2, f0_ln_ghz=2.4161, fdiv_ln_ghz=1.208, tank_ln_mvppd=1573.5, f0_lp_ghz=2.4355, fdiv_lp_ghz=1.2177, tank_lp_mvppd=836.25, swing_mvppd=608.78..1133.4, itail_ln_ma=2.9261, itail_lp_ma=1.4777
- startup, ss_hot_lowv: transients=1, t90_ns=8.799
- startup, ff_cold_highv: transients=1, t90_ns=6.5889
- startup, tt_cold: transients=1, t90_ns=6.8347
- startup, tt_cold_wcs: transients=1, t90_ns=7.0689
- startup, tt_cold_bcs: transients=1, t90_ns=6.6631
- startup, tt_hot: transients=1, t90_ns=8.5531
- startup, tt_hot_wcs: transients=1, t90_ns=9.1257
- startup, tt_hot_bcs: transients=1, t90_ns=8.1142
- tail_noise, ss_hot_lowv: itail_ma=1.4959..2.9655, icmatch_pct=-0.011365..-0.0053953, transients=0, resonance_ln_ghz=4.66, inoise_1mhz_ln_pa=35.067, resonance_lp_ghz=4.54, inoise_1mhz_lp_pa=24.309, suppression_db=15.356..19.024
- tail_noise, ff_cold_highv: itail_ma=1.4766..2.9259, icmatch_pct=-0.027089..-0.010595, transients=0, resonance_ln_ghz=5.14, inoise_1mhz_ln_pa=27.147, resonance_lp_ghz=5, inoise_1mhz_lp_pa=21.127, suppression_db=18.337..21.946
- tail_noise, tt_cold: itail_ma=1.4916..2.963, icmatch_pct=-0.020587..-0.0026817, transients=0, resonance_ln_ghz=4.92, inoise_1mhz_ln_pa=25.694, resonance_lp_ghz=4.8, inoise_1mhz_lp_pa=20.067, suppression_db=18.538..22.048
- tail_noise, tt_cold_wcs: itail_ma=1.5183..3.0197, icmatch_pct=0.0013173..0.008279, transients=0, resonance_ln_ghz=4.7, inoise_1mhz_ln_pa=25.139, resonance_lp_ghz=4.62, inoise_1mhz_lp_pa=19.457, suppression_db=18.485..21.848
- tail_noise, tt_cold_bcs: itail_ma=1.4584..2.8892, icmatch_pct=0.013714..0.014191, transients=0, resonance_ln_ghz=5.16, inoise_1mhz_ln_pa=27.379, resonance_lp_ghz=5.02, inoise_1mhz_lp_pa=21.296, suppression_db=18.312..21.925
- tail_noise, tt_hot: itail_ma=1.4987..2.9768, icmatch_pct=-0.0013437..0.010009, transients=0, resonance_ln_ghz=4.84, inoise_1mhz_ln_pa=32.98, resonance_lp_ghz=4.7, inoise_1mhz_lp_pa=23.969, suppression_db=15.548..19.322
- tail_noise, tt_hot_wcs: itail_ma=1.5167..3.0131, icmatch_pct=-0.0059339..0.0092929, transients=0, resonance_ln_ghz=4.66, inoise_1mhz_ln_pa=35.142, resonance_lp_ghz=4.54, inoise_1mhz_lp_pa=24.24, suppression_db=15.358..19.025
- tail_noise, tt_hot_bcs: itail_ma=1.4722..2.9157, icmatch_pct=-0.0061735..0.012227, transients=0, resonance_ln_ghz=5.06, inoise_1mhz_ln_pa=33.225, resonance_lp_ghz=4.9, inoise_1mhz_lp_pa=24.754, suppression_db=15.567..19.278
