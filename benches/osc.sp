osc: whole VCO on transistors, band 01, Vtune 0.6 V, both modes, CML divider load
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice

* START
* +-5 mV about the run's own supply: a larger start leaves the varactor gates off balance;
* kicked to about full swing (tb.spice, design note 94), so the settled window comes at 12 ns
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
* reltol stays 1e-4: at 1e-3 the operating point of four of six mismatch samples put the
* pair's p-well at -8.5 V and the tail 20 uA low (design note 97)
.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xle.le#branch
let runs = 0
alterparam kick=1
* MODES: LN, then LP
foreach lnv 1 0
  alterparam lnp=$lnv
  reset
  * post_osc reads 12-18 ns; the tail current is the emitter coil's
  tran 2p 18n 10n 8p
  let runs = runs + 1
  wrdata osc-{$lnv}.txt v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xle.le#branch
end
echo "transients = $&runs"
.endcontrol
.end
