osc: the whole VCO on transistors, band 01, Vtune 0.6 V, both modes, loaded by the CML divider
* Figures (printed by meas/post_osc.py from the tables this deck writes):
*   swing_mvppd   settled differential peak-to-peak swing at the divider input (DIVP - DIVN), one
*                 per mode, printed only where the divider's output toggles at f0/2 (DR-4)
*   itail_ln_ma, itail_lp_ma   tail current over the settled window (DR-1 project rows)
* Tail current: the emitter coil's inductor current (l.xh.xdut.xle.le#branch), averaged over the
* window; it is the emitter current, within 0.4% of the collector's at beta >= 270.
* Transients: 2 (one per mode), each from the operating point with a 10 mV differential start.
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xle.le#branch
let runs = 0
foreach lnv 1 0
  alterparam lnp=$lnv
  reset
  tran 2p 60n 30n 8p
  let runs = runs + 1
  wrdata osc-{$lnv}.txt v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xle.le#branch
end
echo "transients = $&runs"
.endcontrol
.end
