# Pushing held to ground at ss_cold_highv

Bench pushing_gnd (signoff/records/vco.toml), core and tail extracted; fast read 3 to 6 ns after a 30 mV step, MHz/V.

```
pushing_gnd ss_cold_highv: transients=8, kpush_gnd_mhz_v=187.91..338.09
```
