op_check: bench osc's starting point against a power-up sweep and the settled transient, both modes
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice

* START
* as bench osc; the npn13G2 limiter reports a NaN on the way to this point (gmin stepping)
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.csparam vtop={vdd}

.control
set wr_singlescale
set wr_vecnames
save l.xh.xdut.xle.le#branch v(xh.xdut.vb) v(xh.xdut.xt.x21.t)
let runs = 0
* MODES: LN, then LP
foreach lnv 1 0
  alterparam lnp=$lnv
  * POWER-UP ROUTE
  * VDD from 0 to the corner's supply in 10 mV steps, each point from the one before
  reset
  dc vdd 0 $&vtop 0.01
  wrdata opc-dc-{$lnv}.txt l.xh.xdut.xle.le#branch v(xh.xdut.vb) v(xh.xdut.xt.x21.t)
  * OSC'S RUN
  * kept from 0: its first row is the operating point bench osc starts from
  reset
  tran 2p 35n 0 8p
  let runs = runs + 1
  wrdata opc-tran-{$lnv}.txt l.xh.xdut.xle.le#branch v(xh.xdut.vb) v(xh.xdut.xt.x21.t)
end
echo "transients = $&runs"
.endcontrol
.end
