# Spur against ripple frequency

The Verilog-A model with its typical-corner defaults alone (model/vco.va, no fit at a corner and no transistor run): LN band 11, Vtune 0.2 V, 20 mVpp ripple of 0.3 ns edges on VDD through 1 ohm and 10 pF, spectrum over 0.1 to 1.1 us. Fast pushing 25.8 MHz/V, DC pushing 10 MHz/V, K_I 55 GHz/A. Bench spur fits the model at each corner.

| Ripple (MHz) | Spur (dBc) | Offset (MHz) |
|---|---|---|
| 10 | -35.7 | 10 |
| 20 | -41.7 | 20 |
| 50 | -49.7 | 50 |
| 100 | -55.7 | 100 |
| 200 | -61.7 | 200 |
