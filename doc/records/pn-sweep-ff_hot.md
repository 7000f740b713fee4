# Phase-noise sweep at ff_hot

ESTIMATE, bench phase_noise (bias, core, buf extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); varactor schematic; wiring includes bias_wires, core_wires; the kit's sg13g2_buf_1, sg13g2_buf_2 as schematic): CI's Vtune 0.2, 0.6 and 1.0 V against the sweep over 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 V. Agreement: the worst estimate within 1.0 dB, the Kvco peak within 15%.

CI's run failed: ngspice's first errors, then the post script's last lines.

```
Error on line 215 or its substitute:
ikick xh.xdut.outn xh.xdut.outp pulse(0 10m 20p 10p 10p 90p 1)
device already exists, bail out
Simulation interrupted due to error!
Error: incomplete or empty netlist
post_phase_noise: ln: build/signoff/vco.sim.phase_noise/spec/phase_noise/ff_hot/pn-tail-lf-1.txt: no such file (did the deck run and write it?)
post_phase_noise: lp: build/signoff/vco.sim.phase_noise/spec/phase_noise/ff_hot/pn-tail-lf-0.txt: no such file (did the deck run and write it?)
post_phase_noise (estimate): missing 24 of 24: ('kvco_peak_mhz_v', 'ln', '00'), ('kvco_peak_mhz_v', 'ln', '01'), ('kvco_peak_mhz_v', 'ln', '10'), ('kvco_peak_mhz_v', 'ln', '11'), ('kvco_peak_mhz_v', ' ...
```

The sweep failed: ngspice's first errors, then the post script's last lines.

```
Error on line 215 or its substitute:
ikick xh.xdut.outn xh.xdut.outp pulse(0 10m 20p 10p 10p 90p 1)
device already exists, bail out
Simulation interrupted due to error!
Error: incomplete or empty netlist
post_phase_noise: ln: work/pn-sweep-ff_hot/pn-tail-lf-1.txt: no such file (did the deck run and write it?)
post_phase_noise: lp: work/pn-sweep-ff_hot/pn-tail-lf-0.txt: no such file (did the deck run and write it?)
post_phase_noise (estimate): missing 24 of 24: ('kvco_peak_mhz_v', 'ln', '00'), ('kvco_peak_mhz_v', 'ln', '01'), ('kvco_peak_mhz_v', 'ln', '10'), ('kvco_peak_mhz_v', 'ln', '11'), ('kvco_peak_mhz_v', ' ...
```


Cause: the deck holds two sources named IKICK, benches/tb.spice's and the bench's own (design note 99).
