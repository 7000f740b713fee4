# Tuning interface and supply pushing

## Design

Each side of the tank carries three varactor segments (`cells/varactor.spice`), each an
80 um sg13_lv PMOS with source, drain and n-well on VTUNE, its gate AC-coupled through a
2.03 pF cap_cmim (top plate on the gate) and biased through a 100 kohm and a 4 Mohm rppd.
The three gate levels are VVAR and two taps of an rppd ladder from VVAR to VDD, at 1/4 and
1/2 of VDD - VVAR (0.3 and 0.6 V above VVAR at 1.2 V). Each segment's C-V step then falls
at its own Vtune, so Kvco is spread over 0.2 to 1.0 V in place of one peak.

Every rppd of the varactor has its body on an n-well tied to VDD (bulk pin on VDD), so the
gate nodes hold almost no capacitance to VSS. The 100 kohm piece at each gate keeps the long
resistor's body capacitance, which the kit's model places behind a 70 ohm end resistance,
from loading the tank (design note 41).

## Application conditions

| Pin | Condition |
|---|---|
| VVAR | a source referred to VDD: VDD - 1.2 V (0 V at a 1.2 V supply) through 10 kohm or less; it sinks the ladder's 1 uA |
| VTUNE | 0.2 to 1.0 V; the loop filter's capacitors return to VDD, at least 10 pF |
| VDD | dedicated 1.14 to 1.26 V rail |

With both DC terms referred to VDD, the gate-to-well voltage does not see a supply change
at any frequency, apart from the capacitance each node holds to VSS. The varactors' n-well
junction to the substrate (neither the MOS model nor the extraction holds it) is carried in
the benches' harness as an estimate of 150 fF on VTUNE. Against 10 pF of loop filter it
leaves 1.5% of a supply step off VTUNE, about 5 MHz/V at a Kvco of 330 MHz/V, above the
loop's bandwidth; a larger filter capacitance lowers it in proportion.

When the rail falls faster than the loop follows, a filter on VDD pulls VTUNE below VSS
and forward-biases the n-wells. A discharge path belongs to the loop.

## Results

These are the second circuit's schematic runs, before the core was drawn and before design note
60 moved the fast read to 3 to 6 ns; the datasheet gives the extracted figures. Schematic figures, each from one `signoff sim signoff/vco.toml BENCH --corner CORNER` run of
the named bench. Pushing is the worst over both modes, the four bands and Vtune 0.2 and
0.6 V, for a 30 mV step inward from the corner's supply. The fast figure is read 3 to 9 ns
after the step, with the gates and the bias filter holding their charge (our stand-in for
ripple up to about 50 MHz); the DC figure compares two settled runs.

| Corner | Pushing, worst (MHz/V) | Fast | DC | Held to ground, fast (MHz/V) |
|---|---|---|---|---|
| tt | 27.4 | 27.4 | 10.3 | 192 to 307 |
| ss_cold | 24.8 | 24.8 | 12.7 | 189 to 373 |
| ff_hot | 29.4 | 29.4 | 15.0 | 188 to 305 |
| ff_hot_lowv | 26.8 | 26.8 | 13.5 | 183 to 310 |
| ss_cold_highv | 26.0 | 26.0 | 13.9 | not kept |

The limit is 60 MHz/V and the budget 30 MHz/V; the budget at 50 MHz (23 MHz/V) is missed in
LN band 11 and in LP band 11 at ff_hot. The worst case is always band 11 in LN, where the
swing is voltage-limited, follows VDD and reaches the frequency through the pair's AM-to-FM
conversion. The first circuit, with VTUNE and VVAR on ground, read 117 to 762 MHz/V.

| Corner | Kvco peak (MHz/V) | max abs K_I (GHz/A) | Source |
|---|---|---|---|
| tt | 356 | 55 | bench phase_noise |
| ss_cold | 417 | 50 | bench phase_noise |
| ff_hot | 358 | 65 | bench phase_noise |
| ss_cold_highv | 433 | 60 | bench phase_noise |

Kvco is the settled slope beside Vtune 0.2, 0.6 and 1.0 V. K_I stays above its 20 GHz/A
budget at Vtune 0.2 V in the upper bands (design note 42).
