# Whole circuit with the control logic

## What runs

Bench `system` (row main_with_logic, at least 400 mVppd at the divider input in each mode)
runs the macro as every other bench does: `top/vco.spice` with `core` and `tail` drawn and
extracted, the bias and buffer cells as schematics, the pin buffers, IREF, loop filter, VVAR
and the CML divider of the harness. `vco_ctrl` drives the macro's pins through d_cosim
(Icarus, `build/rtl/system_cosim.vvp` from `make rtl`): its five outputs leave the block
through dac_bridges on vdig (0.2 ns edges) and reach EN_BIAS, EN_TAIL, LN, B1 and B0 through
the kit's sg13g2_buf_2. The 40 MHz reference clock is a PULSE with 0.2 ns edges through a
kit buffer on vdig; so is the reset.

The d_cosim block is `benches/system_cosim.sv`: `vco_ctrl` from `rtl/vco_ctrl.sv` and the
bench's requests, which follow the logic's own en_tail. It is a command bench
(`python3 -m meas.system`) because d_cosim needs the .vvp by absolute path; the script
writes the deck around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, refuses to start when
the .vvp is missing (ngspice would hang at its load), runs ngspice and measures.

## Sequence

| Step | Time | Source |
|---|---|---|
| reset asserted, then released | 2 ns, 60 ns | bench PWL |
| `en` with low power, band 01 | 4 cycles after the release | bench request |
| `en_bias` | after the logic's two-flop reset and request synchronizers | vco_ctrl |
| `en_tail` | WAIT_CYCLES (960, 24 us) after `en_bias` | vco_ctrl |
| `ln_req` | 3 cycles after `en_tail` | bench request |
| `en_tail` low, `ln` high, full wait again, `en_tail` | 24 us | vco_ctrl |
| end of run | 3 cycles after the second `en_tail` | bench request |

The read window of each mode is the last 8 ns of its oscillation (before `en_tail` falls,
less 2 ns, and the end of the run). The script finds both from the pins themselves and fails
unless en_tail rose, fell and rose again, ln rose once beside the fall and en_bias rose once.
A swing is printed only where the divider's output runs at f0/2 within 1% and the tank's
swing moved less than 2% against the 8 ns before the window. The tank is started by nothing
but the circuit's own asymmetry (the drawn core and the clamp's release), as on silicon.

## Cost

Both waits run with the tank off (the clamp holds CS at VDD), with a transient max step of
2 ns. The step is set there by the reference clock: each 0.2 ns edge of the PULSE and of
its kit buffer is a breakpoint that the whole macro is stepped through, about 3,900 edges
in the two waits. The tank's own truncation error sets the step while it oscillates.

| Run | Corner | CPU time | Result |
|---|---|---|---|
| signoff sim, extracted core and tail | tt | over 15 min | stopped by the bench's 15-minute time-out |
| ngspice alone on the same deck | tt | over 33 min | stopped unfinished, no figure |
| ngspice alone on the same deck | ss_cold | over 33 min | stopped unfinished, no figure |

This is more than ten times the 3-minute aim a corner, and the bench's time-out is now
45 minutes; `signoff/pending` lists it. The way
out that keeps the logic's own sequence is fewer or cheaper clock edges during the waits,
which the clock's specification (40 MHz, 0.2 ns edges through a kit buffer) does not allow
as it stands.

## Figures

Not measured yet: no run of the bench has finished at any corner; row main_with_logic stays
pending.
