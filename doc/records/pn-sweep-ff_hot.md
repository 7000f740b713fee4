# Phase-noise sweep at ff_hot

ESTIMATE, bench phase_noise (bias, core, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); varactor schematic; wiring includes bias_wires, core_wires; the kit's sg13g2_buf_1, sg13g2_buf_2 as schematic): CI's Vtune 0.2, 0.6 and 1.0 V against the sweep over 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 V. Agreement: the worst estimate within 1.0 dB, the Kvco peak within 15%.

| Mode | Band | CI estimate (dBc/Hz) | Sweep estimate | CI Kvco peak (MHz/V) | Sweep Kvco peak | Agree |
|---|---|---|---|---|---|---|
| LN | 00 | -119.1 | -119.1 | 212 | 219 | yes |
| LN | 01 | -118.3 | -118.3 | 233 | 235 | yes |
| LN | 10 | -117.2 | -117.2 | 260 | 262 | yes |
| LN | 11 | -116.2 | -116.2 | 286 | 291 | yes |
| LP | 00 | -116.5 | -116.2 | 235 | 239 | yes |
| LP | 01 | -116.8 | -116.5 | 262 | 262 | yes |
| LP | 10 | -117.1 | -116.9 | 293 | 296 | yes |
| LP | 11 | -116.2 | -116.2 | 330 | 341 | yes |
