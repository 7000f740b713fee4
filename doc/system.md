# Whole circuit with the control logic

## What runs

Bench `system` (row main_with_logic, at least 400 mVppd at the divider input in each mode)
runs the macro as every other bench does: `top/vco.spice` with `core` and `tail` drawn and
extracted, the bias and buffer cells as schematics, the pin buffers, IREF, loop filter, VVAR
and the CML divider of the harness. `vco_ctrl` drives the macro's pins through d_cosim
(Icarus, `build/rtl/system_cosim.vvp` from `make rtl`): its five outputs leave the block
through dac_bridges on vdig (0.2 ns edges) and reach EN_BIAS, EN_TAIL, LN, B1 and B0 through
the kit's sg13g2_buf_2. The 40 MHz reference clock is a digital source (XSPICE d_osc, 0.2 ns
edges) into the co-simulated logic; the reset is a PULSE through a kit buffer on vdig.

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
| `ln_req` | the cycle `en_tail` is seen | bench request |
| `en_tail` low, `ln` high, full wait again, `en_tail` | 24 us | vco_ctrl |
| end of run | 2 cycles after the second `en_tail` | bench request |

Low power oscillates 98 ns, the time the logic's request synchronizers take to act on
`ln_req`; low noise 50 ns. The tank settles within 20 ns of `en_tail`.

The read window of each mode is the last 8 ns of its oscillation (before `en_tail` falls,
less 2 ns, and the end of the run). The script finds both from the pins themselves and fails
unless en_tail rose, fell and rose again, ln rose once beside the fall and en_bias rose once.
A swing is printed only where the divider's output runs at f0/2 within 1% and the tank's
swing moved less than 2% against the 8 ns before the window. ngspice's devices make no
noise, so the buffered EN_TAIL pin reaches OUTP through 2 fF (`CKICK`): its edge leaves a few
mV across the tank, as bench startup's 1 mV kick does. A start from the drawn asymmetry
alone took about 20 ns with the trapezoidal rule and did not come in low power with Gear's.

## Cost

The first cut ran over 33 CPU-minutes a corner without finishing (tt and ss_cold). Two causes
(design note 59): the CML divider, powered through the waits with no input, free-runs at GHz
and held the step near 15 ps for 48 us (1 us took 581 s); and the kit-buffered clock's 3,900
edges each took the whole macro through tens of small steps (37 s a microsecond with the
divider off). Fixes: the harness's `divgate` powers the divider with EN_TAIL (a synthesizer
enables its divider with the VCO), the clock is a digital source into the logic (bench ctrl_sim
keeps the kit-buffered clock), and tmax is 5 ns. With 25 ns the tail's npn13G2 stopped the run
at the second en_tail (timestep too small). Design note 95 then cut the oscillation from 223 to
148 ns (the requests above), set reltol 1e-3 and tmax 10 ns; with 20 ns the tail stopped the
run at the first en_tail at ff_hot_lowv.

| Run | Corner | CPU time | Result |
|---|---|---|---|
| signoff sim, core and tail extracted | tt | 6.1 min | LP 629.1, LN 1192.1 mVppd |
| signoff sim, core and tail extracted | ss_cold | 6.8 min | LP 621.6, LN 1183.2 mVppd |
| clean-clone CI, five corners (ddb169a) | all | about 32 min of run time in all | row met |
| clean-clone CI, five corners, core fingers merged (534c638) | all | about 16 min of run time in all | row met |
| clean-clone CI, five corners, the pair in its isolated p-well (fd1470e) | all | about 18 min of run time in all | row met, below |
| signoff sim, core, tail and buffer extracted, before design note 95 | tt | 153.7 s | LP 610.8, LN 1158.2 mVppd |
| the same, after design note 95 | tt | 58.3 s | LP 612.8, LN 1160.6 mVppd |
| the same, after design note 95 | five corners | 300 s in all | row met, below |

## Figures

Clean-clone CI, revision fd1470e, core and tail extracted (the core's parallel fingers merged,
design note 67), bias and buffer schematic, the split tail and four reference units (design
note 64), the pair in its isolated p-well (design note 69); swing at the divider input (mVppd)
where the divider toggles at f0/2.

| Corner | LP | LN |
|---|---|---|
| tt | 630.4 | 1195.4 |
| ss_cold | 623.1 | 1186.7 |
| ff_hot | 623.5 | 1161.1 |
| ff_hot_lowv | 534.7 | 1040.2 |
| ss_cold_highv | 723.5 | 1331.5 |

Row main_with_logic (at least 400 mVppd) is met at every corner; the same swings as bench osc
within 1% where both ran.

After design note 95: `signoff sim` of bench system, core, tail and buffer extracted (the
buffer's fingers merged), bias schematic.

| Corner | LP | LN | CPU (s) |
|---|---|---|---|
| tt | 612.8 | 1160.6 | 58.3 |
| ss_cold | 604.8 | 1153.9 | 62.7 |
| ff_hot | 605.7 | 1126.1 | 63.5 |
| ff_hot_lowv | 518.9 | 1009.4 | 50.6 |
| ss_cold_highv | 702.9 | 1291.4 | 65.2 |
