# Pushing held to ground at ff_hot_lowv

Bench pushing_gnd (signoff/records/vco.toml): core, bias, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); wiring includes bias_wires, core_wires; the kit's sg13g2_buf_2 as schematic.
Fast read 3 to 6 ns after a 30 mV step inward at Vtune 0.6 V, MHz/V, each band and mode.

```
pushing_gnd ff_hot_lowv: transients=8, kpush_gnd_mhz_v=166.4..280.62
```
