current: macro supply current, band 01, Vtune 0.6 V, both modes, from a transient
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice

* START
* VDD feeds core, tail, bias, buffer and IREF; divider and pin buffers have their own
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
* kicked as bench osc (design note 96); reltol 1e-4 (design note 97)
.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xle.le#branch
let runs = 0
alterparam kick=1
* MODES: LN, then LP
foreach lnv 1 0
  alterparam lnp=$lnv
  reset
  * post_current averages whole cycles in 12-18 ns
  tran 2p 18n 10n 8p
  let runs = runs + 1
  wrdata cur-{$lnv}.txt i(vdd) v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xle.le#branch
end
echo "transients = $&runs"
.endcontrol
.end
