osc: the whole VCO on transistors, band 01, Vtune 0.6 V, both modes, loaded by the CML divider
* Figures (printed by meas/post_osc.py from the tables this deck writes):
*   swing_mvppd   settled differential peak-to-peak swing at the divider input (DIVP - DIVN), one
*                 per mode, printed only where the divider's output toggles at f0/2 (DR-4)
*   itail_ln_ma, itail_lp_ma   tail current over the settled window (DR-1 project rows)
* Tail current: the emitter coil's series-R current (@r.xh.xdut.xle.re[i]), averaged.
* Transients: 2 (one per mode), each from the operating point with a 0.2 V differential start.
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.ic v(xh.xdut.outp)={vdd+0.1} v(xh.xdut.outn)={vdd-0.1}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) @r.xh.xdut.xle.re[i]
let runs = 0
foreach lnv 1 0
  alterparam lnp=$lnv
  reset
  tran 2p 60n 30n 8p
  let runs = runs + 1
  wrdata osc-{$lnv}.txt v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) @r.xh.xdut.xle.re[i]
end
echo "transients = $&runs"
.endcontrol
.end
