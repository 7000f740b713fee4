# Phase-noise sweep at tt

ESTIMATE on the schematic, bench phase_noise: CI's Vtune 0.2, 0.6 and 1.0 V against the sweep over 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 V. Agreement: the worst estimate within 1.0 dB, the Kvco peak within 15%.

| Mode | Band | CI estimate (dBc/Hz) | Sweep estimate | CI Kvco peak (MHz/V) | Sweep Kvco peak | Agree |
|---|---|---|---|---|---|---|
| LN | 00 | -121.0 | -120.8 | 215 | 224 | yes |
| LN | 01 | -119.9 | -119.7 | 249 | 249 | yes |
| LN | 10 | -118.9 | -118.7 | 286 | 286 | yes |
| LN | 11 | -117.5 | -117.5 | 314 | 314 | yes |
| LP | 00 | -117.3 | -117.3 | 243 | 243 | yes |
| LP | 01 | -117.6 | -117.6 | 265 | 268 | yes |
| LP | 10 | -118.0 | -118.0 | 291 | 325 | yes |
| LP | 11 | -118.4 | -118.1 | 328 | 378 | yes |
