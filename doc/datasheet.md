# hyatail-vco: 2.4 GHz LC VCO macro, IHP SG13G2

## Description

A 2.4 GHz LC VCO for an industrial wireless sensor node's fractional-N synthesizer. The tail
current source is an npn13G2 whose emitter inductor resonates with its base-emitter
capacitance (completed by a MIM) near 2f0, so the tail's noise there is not downconverted
into phase noise. Two pin-selected modes set the tail current: low power (LP, 1.5 mA) and
low noise (LN, 3 mA). A 2-bit MIM bank and three staggered PMOS inversion-mode varactor
segments a side tune it; NMOS source followers drive a CML divide-by-2 through MIM coupling.
A small sequencer, `rtl/vco_ctrl.sv`, raises the enables in order from the 40 MHz reference
clock and takes mode and band changes through the tail enable.

## Block diagram

```
            VDD (1.14-1.26 V, dedicated)
             |
        coil_tank (2.5 nH differential, Q 12, center tap on VDD)
         |                 |
   OUTP -+-----+-----+-----+- OUTN --> buf (NMOS followers, MIM-coupled) --> DIVP/DIVN --> CML /2
         | varactor  cbank |
         | 3 segments 2-bit|          VTUNE  VVAR (both referred to VDD)   B1 B0
        xcp: cross-coupled NMOS pair (common centroid)
                   |
                  CS  <-- EN_TAIL clamp                      vco_ctrl (40 MHz ref clock)
                   |                                           EN_BIAS EN_TAIL LN B1 B0
         tail: npn13G2 Nx=10 + base-emitter MIM --- VB <-- bias: mirror from IREF, beta helper,
                   | E                                     LN unit, rppd/cmim filter
              coil_emitter (5 nH, Q 10)
                   |
                  VSS
```

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD | supply | 1.14 to 1.26 V | dedicated rail of the tank, tail, bias and buffer |
| VSS | supply | 0 V | ground |
| VTUNE | in | 0.2 to 1.0 V above VDD - 1.2 V | varactor wells; from the loop filter, referred to VDD |
| VVAR | in | VDD - 1.2 V | varactor gate bias, referred to VDD; sinks the ladder's 1 uA |
| IREF | in | 100 uA into the pin | reference current |
| EN_BIAS | in | vdig logic | bias mirror on (0: power-down, no current) |
| EN_TAIL | in | vdig logic | tail on; 0 clamps CS to VDD and stops the tank |
| LN | in | vdig logic | 1 low noise (3 mA), 0 low power (1.5 mA) |
| B1, B0 | in | vdig logic | band; 00 is the lowest band (every bank switch on) |
| DIVP, DIVN | out | AC-coupled | buffer outputs to the CML divider's inputs (the divider sets its common mode) |

The control pins are restored by inverter pairs on VDD inside the macro. In the product they
come from `vco_ctrl` (40 MHz reference clock; sequence in the control section below).

## Application conditions

| Item | Condition | Why |
|---|---|---|
| VTUNE reference | the loop filter's capacitors return to VDD | V_GW then does not see a supply change above the loop's bandwidth (architecture 2a) |
| Loop filter capacitance to VDD | at least 10 pF | the varactors' n-well junction to the substrate (about 150 fF, an estimate carried in the benches) leaves 1.5% of a supply step on VTUNE at 10 pF (DR-19); more capacitance lowers it in proportion |
| VVAR | a source stacked on VDD, VDD - 1.2 V, through 10 kohm or less | keeps V_GW at a given Vtune the same at every supply (DR-20) |
| IREF | 100 uA into the pin from a source of 1 Mohm or more | the tail current is 30 (LN) or 15 (LP) times IREF |
| Power-down | EN_BIAS low: no supply current; EN_TAIL low first | |
| Supply falling | a loop filter on VDD pulls VTUNE below VSS when the rail falls faster than the loop follows, which forward-biases the varactors' n-wells; the loop must give VTUNE a discharge path or clamp (DR-21) | |
| Enable sequence | EN_BIAS, then EN_TAIL no sooner than 24 us later (the tail current within 1%, DR-10) | `vco_ctrl` counts 960 reference cycles |
| Mode change | EN_TAIL low, LN, then 24 us before EN_TAIL; a band change needs only 200 ns low | the bias filter re-settles after a mode change |
| Divider | CML divide-by-2 with its own supply and input bias | the buffer's load in every bench |

## Performance

RESULTS_TABLE

Corners: tt 1.20 V 27 C; ss_cold 1.14 V -40 C; ff_hot 1.26 V 105 C; ff_hot_lowv 1.14 V 105 C
with slow passives; ss_cold_highv 1.26 V -40 C with fast passives. Mismatch: 8 fixed seeds
where a row says so. Every figure comes from ngspice with the kit's models; "extracted" means
the drawn `core` and `tail` with their capacitance extraction and the generated wiring include
(tank bus R and L, CS and E straps); bias and buffer are schematics with estimated wire loads.
Phase noise is an ESTIMATE from .noise and transients (doc/phase-noise.md).

### Supply pushing

| Condition | Figure | Source |
|---|---|---|
| VTUNE and VVAR on VDD, fast (3 to 6 ns after a 30 mV step) | PUSH_FAST | bench pushing, extracted |
| VTUNE and VVAR on VDD, settled (DC) | PUSH_DC | bench pushing, extracted |
| VTUNE and VVAR held to ground, fast | PUSH_GND | PUSH_GND_SRC |
| model, 20 mVpp 50 MHz edged ripple | SPUR | bench spur (Verilog-A model fitted at each corner) |

## Curves

![Tuning](plots/tuning.png)

![Phase-noise contributors](plots/pn_contributors.png)

![Tail noise](plots/tail_noise.png)

![Supply pushing against ripple frequency](plots/pushing.png)

Drawn cells (`layout/core.py`, doc/layout.md):

![core](plots/core_layout.png)

![tail](plots/tail_layout.png)

## Control logic

CONTROL

## Verilog-A model

`model/vco.va` (OpenVAF; doc/model.md): phase on an internal node through ddt, a cubic tuning
curve per band and mode in the VDD-referred Vtune, supply pushing with a fast term that relaxes
to the DC term with the gates' 12 us time constant, current pushing, an amplitude per mode with
a first-order start. Bench `model` fits it at each corner from transistor runs at Vtune 1.1,
0.8, 0.4 and 0.1 V and compares it at 0.2, 0.6 and 1.0 V. MODEL

## Not run

NOT_RUN
