current: supply current of the macro in each mode, band 01, Vtune 0.6 V, from a transient
* The VDD source feeds the core, tail, bias block and buffer, and the IREF reference (the
* harness draws IREF from VDD); the divider fixture and the pin buffers have their own supplies.
* Figures (meas/post_current.py): idd_ln_ma, idd_lp_ma, the average over the settled window.
* Transients: 2, 40 ns each (the current rows run them over 8 mismatch samples at tt).
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xh.xdut.outp) v(xh.xdut.outn)
let runs = 0
foreach lnv 1 0
  alterparam lnp=$lnv
  reset
  tran 2p 40n 20n 8p
  let runs = runs + 1
  wrdata cur-{$lnv}.txt i(vdd) v(xh.xdut.outp) v(xh.xdut.outn)
end
echo "transients = $&runs"
.endcontrol
.end
