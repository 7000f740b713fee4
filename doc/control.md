# Control logic

`rtl/vco_ctrl.sv` sequences the macro's enables, mode and band from the chip's 40 MHz
reference clock (architecture, section 7). `make rtl` builds it with its d_cosim wrapper
(`rtl/vco_ctrl_cosim.sv`) into `build/rtl/vco_ctrl.vvp`.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| `clk` | in | reference clock, 40 MHz (25 ns), through a kit buffer on vdig |
| `rst_n` | in | reset, active low; asserts asynchronously, releases through two flops |
| `en` | in | enable request |
| `ln_req` | in | mode request: 1 low noise, 0 low power |
| `band_req[1:0]` | in | band request, 00 the lowest band |
| `en_bias` | out | bias mirror on |
| `en_tail` | out | tail on (clamp off): the tank oscillates |
| `ln` | out | registered mode |
| `b1`, `b0` | out | registered band code |

The requests pass two synchronising flops; a band code is taken only when two successive
samples agree, so a bus whose bits land on different edges never applies a half-changed code.

## Sequence

| Event | Outputs | Count |
|---|---|---|
| reset | all five low, at once | |
| `en` rises | `en_bias` high, `ln` and band taken, 3 edges after the request | |
| wait | `en_tail` low | WAIT_CYCLES = 960 (24 us) |
| count ends | `en_tail` high | |
| band change | `en_tail` low, new code after 4 cycles, `en_tail` high after 8 | SHORT_CYCLES = 8 (200 ns) |
| mode change | `en_tail` low, `ln` one edge later, full count again | 960 |
| `en` falls | all five low | |

WAIT_CYCLES: bench bias_loop's enable settling to 1% of the tail current is 13.7 to 21.0 us
over the corners, and DR-10 asks for at least 8 R_f C_f at wcs; 960 cycles (24 us) hold both.
A mode change moves the bias current, so it waits the full count again. A band change leaves
the bias alone; 200 ns low lets the tank decay (a few ns) before the bank switches and the
tail restarts on the new code.

## Benches

`ctrl_sim` (command bench, `meas/ctrl_sim.py`) runs first the Icarus reset test
(`benches/ctrl_reset_tb.sv`: reset asserted with no clock edge and every request unknown, then
held and released; it counts unknown output samples through a wire holding the five outputs),
then `benches/ctrl_sim.sp`: vco_ctrl through d_cosim driving the Verilog-A model `vco_model` at
its typical defaults, the clock through sg13g2_buf_2 on vdig. The sequence runs reset, enable
in LN band 00, bands 01, 10 and 11, a change to LP, power-down, enable again and an asynchronous
reset (51.5 us simulated). Its checks: pins low in reset and before `en`; `en_bias` within 4
cycles of `en`; `en_tail` 960 cycles after `en_bias` (not before, within one cycle after); no
oscillation before `en_tail` (below 10 mV); oscillation after each `en_tail` rise with the band
order kept at every change; `en_tail` low for 8 cycles at a band change with the code moved
inside that time and read back on the pins; at the mode change `ln` moves while `en_tail` is
low and `en_tail` returns 960 cycles later, with the LP swing below LN's; all pins low after
`en` falls and no oscillation 200 ns later; reset drives every pin low within 3 ns; every other
pin edge follows a clock edge by 0.5 to 2.5 ns.

`ctrl_flow` runs `flow/run.sh`: the kit's stock OpenROAD flow (`flow/config.mk`,
`flow/constraint.sdc` with the 40 MHz clock and a 5% derate, CORNERS = slow fast, fanout 8,
CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, tracks at 0.48/0.42 um and a 0.3 layer adjustment),
then OpenSTA (`flow/sta.tcl`) on the 6_final netlist, SDC and SPEF at each corner, and
`flow/figures.py`, which takes the routed DRC and antenna counts from 5_2_route.json. It
empties build/flow first and fails on a missing report or one older than the run.

## Results

| Figure | Value | Limit | Run |
|---|---|---|---|
| ctrl_sim checks / failures | 39 / 0 | failures 0 | ctrl_sim, tt, model defaults (model/vco.va of the model branch) |
| unknown_outputs | 0 | 0 | ctrl_sim, Icarus (25 samples, 5 outputs each) |
| setup slack, worst of slow and fast | 18.80 ns (output `ln`, slow) | >= 0 | ctrl_flow, routed |
| hold slack, worst of slow and fast | 0.08 ns (reset removal, fast) | >= 0 | ctrl_flow, routed |
| routed DRC + antenna violations | 0 | 0 | ctrl_flow |
| cell area | 2,468 um2 (61% flops) in an 80 x 80 um core | | ctrl_flow, synthesis |

Cost: ctrl_sim 35 s wall and about 35 CPU-seconds (Icarus under a second; ngspice 51.5 us
with Gear integration, 208,000 points); ctrl_flow 66 s wall through `signoff sim` (one earlier
direct run of flow/run.sh: 2 min 11 s wall, 5.2 CPU-minutes, the flow's tools using several
threads). The planted fault ctrl_early_tail (en_tail after half the count) gives 4 failures
in ctrl_sim (the two count checks, and the LP read, whose window then falls outside the
fine steps).

The flow's own `make lvs` fails as installed and is not run. The logic's timing is judged
by OpenSTA at the Liberty corners; ctrl_sim checks behaviour only, with ideal d_cosim delays
(1 ns) and bridges at vdig levels.
