# hyatail-vco

A 2.4 GHz LC VCO macro on IHP SG13G2 for an industrial wireless sensor node. Its tail is an
npn13G2 current source with a resonant emitter inductor: the inductor and the device's
base-emitter capacitance (completed by a MIM) resonate near 2f0, so the tail's noise there is
not downconverted into phase noise. Two pin-selected modes set the tail to 1.5 mA (low power)
or 3 mA (low noise); a 2-bit MIM bank and PMOS inversion-mode varactors tune it; a
source-follower buffer drives a CML divider through AC coupling.

```
            VDD (1.14-1.26 V)
             |
        coil_tank (2.5 nH differential, Q 12, center tap on VDD)
         |                 |
   OUTP -+-----+-----+-----+- OUTN --> buf (NMOS followers, MIM-coupled) --> DIVP/DIVN --> CML divider
         | varactor  cbank |
         |  (Cc, Rb) (2-bit)      VTUNE  VVAR   B1 B0 (00 = lowest band)
        xcp: cross-coupled sg13_lv NMOS pair
                   |
                  CS  <-- en_tail clamp (PMOS to VDD)
                   |
         tail: npn13G2 Nx=10 + base-emitter MIM --- VB <-- bias: mirror from IREF, beta helper,
                   | E                                     equal-drop base resistors, LN unit,
              coil_emitter (5 nH, Q 10)                    rppd/cmim filter, VBN for the buffer
                   |
                  VSS
```

Layout: `cells/` holds the six leaf blocks (one hand-written `.subckt` each, the reason for
every size beside the device), `top/vco.spice` wires them with the two lumped coil models,
`benches/` holds the plain ngspice decks, `meas/` the measurement code (Python, numpy and
scipy) and the benches' post scripts, `tests/` its pytest cases, `signoff/` the sign-off
configuration, `docs/` the design notes, the review table and the phase-noise estimate.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`);
it runs the benches at the five locked corners and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met or not built yet
stands in `signoff/pending`, with its reason; CI prints that list.

- Run one bench while designing: `make osc` (the main bench at typical), or
  `make sim BENCH=tuning CORNER=ss_cold`.
- The test command: `make test` (pytest, then `signoff run` on every configuration in
  `signoff/`). CI runs it through `.ci/run`.

## Results

Schematic figures (no block is drawn yet), each from the named `signoff run` bench on the
schematic; "tt" is 1.2 V, 27 C. Figures from the estimate are marked so. The full table of
every corner is what `signoff run signoff/vco.toml` leaves in
`build/signoff/vco/spec/table.md`.

RESULTS_TABLE
