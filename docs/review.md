# Review table

The project's answer to each finding of the design review of the plan (DR-1 to DR-12, by their
numbers in the design review) and to the cases of the second review of the plan (R2-1 to
R2-3): the test or run that answers it, and its state. "Bench X" means the bench of that name
run by `signoff run signoff/vco.toml` on the schematic at the five locked corners, unless the
row says fewer. Figures are in the closing notes and the README's results.

| Finding | Answered by | State |
|---|---|---|
| DR-1 base current across the filter resistor | `bias`: reference units fed through N R_f and emitter rppd N R_E, a PMOS-follower beta helper for the base currents, self-cascode mirrors; project rows `tail_current_ln` / `tail_current_lp` (bench osc, within 5% of 3 / 1.5 mA, every corner) | rows in force; see pending for any corner missed |
| DR-2 low-frequency tail noise through current pushing | bench phase_noise prints `est_taillf_*` apart (K_I measured with a 2% test-current step, the tail fixture's noise at 1 MHz); C_f = 253 pF, R_f = 10 kohm sized from it | measured as an estimate, every corner |
| DR-3 swing formula, 2.5 nH tank | `top/coil_tank.spice` 2.5 nH, Q 12; bench osc prints the tank and divider swing each mode | main row in force at every corner |
| DR-4 buffer DC starves the divider | `buf` AC-coupled through cap_cmim; `benches/cml_div2.spice` sets its own common mode; post_osc prints a swing only when the divider runs at f0/2 within 1% | in force |
| DR-5 tuning plan | band plan in `cbank` and `varactor` (4 bands, 4-5% steps, 10-13% per band at tt); bench tuning (coverage, overlap, band order); Kvco at each Vtune in bench phase_noise (`est_kvco_*`); R_b 2 Mohm; the Vtune source's noise printed apart per kohm | coverage rows in force; Kvco,peak above the 450 MHz/V budget in some bands (see closing note) |
| DR-6 varactor gates settle slowly | the operating point starts each gate at VVAR, its settled average; bench tuning prints each run's worse gate offset from VVAR and the frequency drift over the window | partly: no first pass corrects the offset that the swing's build-up leaves (measured a few mV, printed) |
| DR-7 knee with self-heating, LN headroom | bench headroom: knee of an npn13G2 replica with self-heating off and dtemp at the measured operating rise; tail Nx = 10; pushing steps inward only | row in force at ss_cold; the V_GS <= 0.55 V budget is missed (0.62 V) and moved, design note 1 |
| DR-8 broken runs could pass | every post script calls `require` over its full set of modes x bands x points and exits non-zero otherwise; tests/test_posts.py feeds each a missing and a garbled table; phase_noise runs its own tail .noise | in force for the built benches; the count benches (ctrl_sim, ctrl_flow) are not built |
| DR-9 bank off-switch level and code order | `cbank`: off-bit nodes at VDD/2, on-bit at VSS, code 00 = all on = lowest; project row `band_order` (bench tuning) | in force |
| DR-10 enable count | settling after en_bias measured in a scratch run of the bias block: within 1% after 13.1 to 18.6 us, 8 R_f C_f at wcs = 24 us | not built: the control logic is pending |
| DR-11 CI time | each bench prints its transient count; costs in the closing note | over the 40-transient budget (phase_noise alone runs 40); recorded |
| DR-12 resonance budget | bench tail_noise at the five corners, both modes | in force (>= 15 dB budget) |
| R2-1 fast supply pushing | bench pushing steps the supply and reads the frequency 11 to 21 ns after a 1 ns step (gates holding their charge) as well as settled; the row takes the larger | still open: 0.8 Kvco, design note 23; listed in pending |
| R2-2 phase noise only at Vtune 0.6 V | bench phase_noise measures f0, K_I and Kvco at Vtune 0.2, 0.4, 0.6, 0.8 and 1.0 V in every band and mode and prints the worst | fixed in the bench |
| R2-3 tank wiring after layout | the layout is not built; the rule (draw and extract the assembled core with the wires between leaves and put the tank paths' resistance into the top netlist) stands in the pending list's layout part | not built yet |
