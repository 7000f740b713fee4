# Pushing held to ground at tt

Bench pushing_gnd (signoff/records/vco.toml), core and tail extracted; fast read 3 to 6 ns after a 30 mV step, MHz/V.

```
pushing_gnd tt: transients=8, kpush_gnd_mhz_v=182.78..284.03
```
