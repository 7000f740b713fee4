# Pushing held to ground at ss_cold

Bench pushing_gnd (signoff/records/vco.toml), core and tail extracted; fast read 3 to 6 ns after a 30 mV step, MHz/V.

```
pushing_gnd ss_cold: transients=8, kpush_gnd_mhz_v=179.17..346.64
```
