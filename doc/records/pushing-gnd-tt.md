# Pushing held to ground at tt

Bench pushing_gnd (signoff/records/vco.toml), core and tail extracted; fast read 3 to 6 ns after a 30 mV step, MHz/V.

```
pushing_gnd tt: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.06e-08, timestep = 1e-23: trouble with xh.xdut.xbi.xqr1:npn13g2_nx_vbic-instance q.xh.xdut.xbi.xqr1.qnpn13g2, tran simulation(s) aborted and 13 more; see build/signoff/vco-records.sim.pushing_gnd/spec/pushing_gnd/tt/run.log
```
