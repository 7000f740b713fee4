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

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written `.subckt` a block (xcp, varactor, cbank, tail, bias, buf) and `core`, which groups the pair, varactor and bank as drawn |
| `layout/` | `core.py`, the drawing of `core` and `tail` on the kit's PCells (`make gds`), and the project's own layout checks |
| `top/` | `vco.spice`, the macro with the two lumped coils, and the wiring include that the drawing generates |
| `model/` | `vco.va`, the Verilog-A model of the macro (OpenVAF, `make model`) |
| `rtl/` | `vco_ctrl.sv`, the enable, mode and band sequencer, and its d_cosim wrapper (`make rtl`) |
| `flow/` | `run.sh`, the control logic through the kit's stock OpenROAD flow and OpenSTA |
| `benches/` | plain ngspice decks and their fixtures (harness, CML divider), the logic's benches |
| `meas/` | measurement code and the benches' post scripts (Python, numpy, scipy) |
| `tests/` | pytest cases of the measurement code and the layout checks; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the review table, notes on tuning, phase noise, layout, the model, the control logic and the system bench, records, plots |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`);
it runs the benches at the five locked corners and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met or not built yet
stands in `signoff/pending`, with its reason; CI prints that list.

- Run one bench while designing: `make osc` (the main bench at typical; it installs the post
  scripts' Python packages and builds the GDS first), or `make sim BENCH=tuning CORNER=ss_cold`.
- The test command: `make test` (pytest, the R_b bulk check on the extracted core, then
  `signoff run` on `signoff/core.toml`, `signoff/tail.toml` and `signoff/vco.toml`). CI runs it
  through `.ci/run`.
- Outside CI: `make crossings` (short benches at the range crossings, `doc/crossings.md`),
  `make pn-sweep CORNER=tt` (phase noise over the full Vtune sweep), `make pushing-gnd CORNER=tt`
  (pushing with VTUNE and VVAR held to ground) and `make spur-sweep` (the model's spur against
  ripple frequency); each records its result in `doc/records/`.

## Results

Figures from `signoff run signoff/vco.toml` on a clean clone of this revision, with `core` and
`tail` drawn and extracted (capacitance, plus the generated wiring include) and the bias and
buffer blocks as schematics; "tt" is 1.2 V, 27 C. Phase noise is an estimate from .noise and
transients. Bench bias_loop's row is from the second clean-clone run (after a deck fix); the
other rows are the same in both runs.

| Row (limit) | Worst | Where | Source |
|---|---|---|---|
| Main: swing at the divider input (>= 400 mVppd) | 535.6 | ff_hot_lowv | extraction, osc |
| Main at typical (>= 400 mVppd) | 630.9 | tt | extraction, osc |
| core_main, core alone extracted (>= 400 mVppd) | met | tt, ss_cold, ff_hot | extraction, `signoff/core.toml` |
| Coverage, lowest frequency (<= 2.35 GHz) | 2.280 | ss_cold_highv | extraction, tuning |
| Coverage, highest frequency (>= 2.53 GHz) | 2.593 | ff_hot_lowv | extraction, tuning |
| Coverage, band overlap (>= 0 MHz) | 47.4 | ss_cold | extraction, tuning |
| Start-up t90, LP (<= 80 ns) | 6.93 (7.10 over 8 samples) | ss_cold | extraction, startup |
| Tail headroom margin (>= 0 mV) | 335.9 | ss_cold | extraction, headroom |
| Tail-noise suppression (>= 8 dB) | 15.6 | ff_hot_lowv | extraction, tail_noise (.noise) |
| tail_resonance, tail alone extracted (>= 8 dB) | met | tt, ss_cold, ff_hot | extraction, `signoff/tail.toml` |
| Phase noise at 1 MHz, LN (<= -110; stretch -115 dBc/Hz) | -116.1 | ff_hot | ESTIMATE, phase_noise |
| Phase noise at 1 MHz, LP (<= -104 dBc/Hz) | -114.9 | ff_hot_lowv | ESTIMATE, phase_noise |
| Supply pushing, fast and DC, Vtune 0.2 and 0.6 V (<= 60 MHz/V) | 25.8 | ff_hot_lowv | extraction, pushing |
| Supply current LN / LP, 8 samples (<= 8 / 5 mA) | 4.59 / 3.09 | tt | extraction, current |
| Beta-helper phase margin (>= 60 deg) | 82.2 | ss_cold_highv | schematic bias, bias_loop |
| LU.b tie distance (<= 20 um) / wide-metal spacing errors (0) | 8.2 / 0 | core, tail | GDS, layout_rules |
| Project: tail current LN / LP within 5% | 2.895 / 1.459 | ss_cold_highv | extraction, osc |
| Project: tail current LN / LP within 5%, 8 samples | 2.909 / 1.429 | tt | extraction, osc |
| Project: gate offset (<= 5 mV), Kvco peak (<= 450 MHz/V) | 0.42 / 395 | ss_cold_highv | extraction, tuning / phase_noise |
| Project: current pushing K_I (<= 20 GHz/A) | 52.6, missed | ss_cold_highv | extraction, phase_noise |
| Model, spur, control logic, logic-driven start | not built | | pending |

What is not met or not built stands in `signoff/pending`. Notes: `doc/tuning.md` (application
conditions, pushing), `doc/phase-noise.md` (the estimate), `doc/layout.md` (the drawn cells),
`doc/crossings.md` (range crossings), `doc/design-notes.md` (failures, causes and fixes) and
`doc/design_review.rst` (the review table).

![Tuning](doc/plots/tuning.png)
