# Pushing held to ground at ff_hot_lowv

Bench pushing_gnd (signoff/records/vco.toml), core and tail extracted; fast read 3 to 6 ns after a 30 mV step, MHz/V.

```
pushing_gnd ff_hot_lowv: transients=8, kpush_gnd_mhz_v=175.03..288.06
```
