# Bench osc's operating point, five corners

Bench op_check (signoff/records/vco.toml), `signoff sim` at the five locked corners on the
revision that adds it (parent a1adfa9); core, tail and buffer extracted (fingers merged), bias schematic.
Per mode: a DC sweep of VDD from 0 to the corner's supply in 10 mV steps (the power-up route),
then bench osc's own 35 ns transient kept from 0, whose first row is the operating point that
osc starts from through gmin stepping. The npn13G2 limiter's NaN message appeared once in
every run (ngspice prints it once a process).

| Corner | Mode | Tail current at the op (mA) | At the sweep's end | Apart (ppm) | VB apart (uV) | Settled 27-35 ns (mA) | Settled vs op | Temperature rise op / settled (K) |
|---|---|---|---|---|---|---|---|---|
| tt | LN | 2.9709 | 2.9708 | 25 | 2.9 | 2.9762 | +0.18% | 1.66 / 2.01 |
| tt | LP | 1.4948 | 1.4947 | 16 | 0.5 | 1.4963 | +0.10% | 1.03 / 1.13 |
| ss_cold | LN | 2.9720 | 2.9720 | 20 | 3.5 | 2.9782 | +0.21% | 1.17 / 1.62 |
| ss_cold | LP | 1.4951 | 1.4951 | 15 | 0.6 | 1.4967 | +0.11% | 0.79 / 0.90 |
| ff_hot | LN | 2.9535 | 2.9534 | 33 | 2.1 | 2.9572 | +0.12% | 2.17 / 2.39 |
| ff_hot | LP | 1.4916 | 1.4916 | 19 | 0.4 | 1.4931 | +0.10% | 1.28 / 1.37 |
| ff_hot_lowv | LN | 3.0105 | 3.0105 | 11 | 5.6 | 3.0139 | +0.11% | 1.75 / 1.99 |
| ff_hot_lowv | LP | 1.5230 | 1.5230 | 11 | 1.0 | 1.5240 | +0.07% | 1.10 / 1.17 |
| ss_cold_highv | LN | 2.8870 | 2.8868 | 38 | 1.0 | 2.8944 | +0.26% | 1.58 / 2.03 |
| ss_cold_highv | LP | 1.4561 | 1.4561 | 11 | 1.2 | 1.4584 | +0.16% | 0.97 / 1.11 |

The op and the sweep's end are one point: the differences are those of osc's +-5 mV start
(.ic), which the sweep does not have. The settled current lies 0.07 to 0.26% above the op,
as the first tail device runs 0.1 to 0.45 K warmer while the tank swings.

An op by source stepping alone (gminsteps=0, noopiter; tt, a copy of the same deck)
failed with NaN at every node, so the NaN comes from an iterate on the way, not from the
point reached.
