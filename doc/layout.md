# Layout of core, tail and bias

`layout/core.py` draws both cells on the kit's PCells (KLayout, `make gds`, about 3 s) into
`build/gds/`; GDS is never committed. Device sizes sit at the top of the script, and the varactor
is drawn from its list of segments (three a side today, as the varactor netlist has them).

![core](plots/core_layout.png)

![tail](plots/tail_layout.png)

`core` is 493 x 226 um, `tail` about 146 x 95 um (its R_x bypass MIMs set its size). The tank bus is two
8 um lines of TopMetal1 under TopMetal2, 6 um apart, from the coil's ports at the top edge down
past the varactors' Cc (bottom plate landed on the bus, gate on the top plate), the fixed MIM and
the two bank bits to the pair. Beside each Cc column sit its PMOS varactors (one n-well each, on
VTUNE), then R_i and R_b of each segment over an n-well tied to VDD; the tap ladder lies between
the two Cc columns over its own VDD well. The pair is a row of end dummy, A, B, B, A, end dummy
(A = XM1, B = XM2, each half 20 fingers of 5 um) over a contacted tie row; its sources go down
to the CS edge, where `tail` abuts with its CS bus at the same x. The pair, its dummies and the
tie row sit in the kit's isolbox (52.1 x 11.59 um outside, NWell ring on VDD): the tie row ties
the isolated p-well PW, which XRPW (4 Mohm, on its side left of the ring, over an n-well joined
to the ring) takes to VSS (design note 69).

| Port | core | tail |
|---|---|---|
| OUTP, OUTN | TopMetal1, top edge (coil's ports) | |
| CS | Metal3, bottom edge, x 0-40 um | Metal3, top edge, x 0-40 um |
| E | | Metal5 (MIM bottom plate) |
| VB | | TopMetal1 (MIM top plate) |
| VTUNE, VVAR, B1, B0, EN | Metal1 | Metal1 (EN) |
| PW | Metal1 (XRPW's pad) | |
| VDD, VSS | Metal1 | Metal1 |

`top/core_parasitics.spice` is written by the same script from the drawn geometry (`make parasitics`
renews it; signoff's rebuilt check holds the committed copy to a fresh build): the tank bus's
series R and partial inductance per side (sheet and via resistance, each device group's share of
the tank current), the CS and E strap resistance, and the varactor n-wells' junction to VSS (an
estimate at zero bias; the extraction holds none), and the pair's isolbox with the drawn box's l
and w, which Magic does not extract. `top/vco.spice` places them between the coil's
ports and the core.

| Check | core | tail | Source |
|---|---|---|---|
| DRC (kit deck) | 0 errors | 0 errors | `signoff run signoff/core.toml --only drawn` (and tail) |
| LVS | match | match | same |
| LU.b, largest N+ to tie distance (<= 20 um) | 8.2 | 2.4 | `layout/rules.py`, bench layout_rules |
| Wide-metal spacing violations (0) | 0 | 0 | same |
| Varactor rppd bulk on VDD (R_i, R_b, ladder) | 16 of 16 | | `make check-rb-bulk` on the extraction |

The buffer taps the bus at the top edge, beside the coil's ports. The script also builds with two
and with four varactor segments a side, DRC-clean (scratch builds; their LVS waits for a netlist).

## Buffer

`layout/buf.py` draws `buf` (`make gds`, after `core`, whose top edge it checks) in the core's
coordinates, right above the core's top edge, 102.6 x 37.5 um.

![buf](plots/buf_layout.png)

The two followers (40/0.13 um, ten fingers each) are turned so that their gates face the bus:
OUTP reaches the upper one on Metal3 (34.9 um, 3.1 ohm, 30 pH), OUTN the lower one on Metal4
(12.4 um, 1.1 ohm, 8 pH), both from TopMetal1 pads at the coil's ports. Their drains go up a
Metal3 VDD bar. The twenty 2/1 um sinks sit in one row, A B B A five times (A on SP, B on SN)
between two dummies whose gates sit on VSS, over a contacted tie row; their gates share one
Metal1 VBN line, which leaves on Metal4 under the MIMs toward the divider's edge. SP and SN run
on Metal3 over the row, 2 um apart (side by side at 0.3 um they held 10 fF to each other). The
coupling MIMs (16 x 16 um) stand in a column at the row's end, bottom plates on the sources, top
plates on DIVP and DIVN, which leave on TopMetal1 at the right edge (3 um, 1 pH). A second tie
above the followers, strapped down their source side, brings LU.b from 13.3 to 6.3 um.

| Port | Layer, place |
|---|---|
| OUTP, OUTN | TopMetal1, bottom edge, on the bus lines' ends at the coil's ports |
| DIVP, DIVN | TopMetal1, right edge |
| VBN | Metal1 (the sinks' gate line) |
| VDD | Metal3 (the drains' bar) |
| VSS | Metal1 (the tie row) |

| Check | buf | Source |
|---|---|---|
| DRC (kit deck) | 0 errors | `signoff run signoff/buf.toml` |
| LVS | match | same |
| LU.b, largest N+ to tie distance (<= 20 um) | 6.3 | `layout/rules.py`, bench layout_rules |
| Wide-metal spacing violations (0) | 0 | same |
| Extracted to VSS: sources, gate leads, outputs | 11.1-13.1, 3.9-6.0, 2.0 fF | Magic, capacitance only |

## Bias

`layout/bias.py` draws `bias` (709 x 310 um) on the same PCells and helpers (`layout/draw.py`).
A band of devices runs along the bottom edge and the plates stand above it. The tail lies beyond
the west edge, so the reference units, VSSR and VB leave there.

![bias](plots/bias_layout.png)

- Mirrors: one row of PMOS unit pairs and one of NMOS pairs, each pair a self-cascode bottom
  and its top side by side in the row. The PMOS row reads D X6 P X6 V Y V X6 P X6 D (D dummy,
  P the diode, X the helper's copy, V the VBN copy, Y the helper's source, which has no top),
  so P, X and V share one centroid. The NMOS row reads D A B A D. One Metal1 gate line a row.
- Reference units: the four npn13G2 (Nx = 1) at a 12 um pitch in one orientation at the west
  edge, each with its R_x and R_E below it in the same orientation. Their R_f strings and XRF
  are one array of 41 equal rppd units (1 x 38.7 um), each unit's ten interleaved as 1 2 3 4 4 3
  2 1 and XRF in the middle.
- C_f: 18 cap_cmim plates of 75 um in a 3 x 6 array, and XCFM (nine thick-oxide NMOS of 14
  fingers, 101 pF) under them. The units' bypass plates and XCX fill the two columns to the east.
- XMCX, X's PMOS capacitor (500 x 5 um, 50 fingers), in one row under the C_f plates, its
  n-well on VSS; its gate reaches X's Metal3 line by two Metal2 straps (design note 82).
- VSSR: a Metal2 bus under the units' R_E, on no substrate tie, to a port at the west edge.
- VB: TopMetal1 from XRF's end to the west edge, 4 um wide between two TopMetal1 VSS lines.

| Port | Edge, layer |
|---|---|
| VB | west, TopMetal1, between VSS lines |
| VSSR | west, Metal2 |
| VBN | west, Metal3 |
| IREF, EN, LN, VDD | bottom, Metal2 or Metal3 |
| VSS | bottom tie row, Metal1 |

R_x and R_E are each unit's own rppd, drawn as the schematic sizes them (2 x 2.3 um and 10 x
5.45 um, the tail's R_x at a tenth of its width); they are not cut from the R_f unit.

The tail carries VB's local MIM (XCVB, 50 x 34 um, to VSS) right of its base-emitter MIM, where
the VB strap lands: without it the strap's inductance sets the tail oscillating (design note 81).

`top/bias_parasitics.spice` (subcircuit `bias_wires`) is written by the same script. It holds the
VB strap's series R and loop inductance, TopMetal1 from the tail's VB port to the first C_f plate
with the VSS lines beside it as return, and RSR, the units' return: the cell's Metal2 bus as four
equal unit currents see it and a TopMetal2 line from the cell's west edge to the macro's VSS pin,
the emitter coil's return. The place it assumes (the cell right of the core, its bottom on the
tail's) is the one the macro's drawing must keep.

| Check | bias | Source |
|---|---|---|
| DRC (kit deck, recommended rules included) | 0 errors | `signoff run signoff/bias.toml` |
| LVS | match | same |
| LU.b, largest N+ to tie distance (<= 20 um) | 13.6 | bench layout_rules |
| Wide-metal spacing violations (0) | 0 | same |
| MIM area (MIM.gR, <= 174,800 um2 a chip) | 171,870 um2 in core, tail and bias (bias 153,450); 172,380 with the buffer's plates | the GDS files |
