headroom: the tail's least V_CE while oscillating, against its knee at the operating temperature
* For each mode, band 11 at Vtune 0.2 V (the highest tank resistance, so the largest swing and
* the deepest dip of the common-source node):
* 1. a transient of the whole VCO gives the least V_CE = v(CS) - v(E) over the settled window, and
*    the tail's average base voltage, emitter current and temperature rise (its thermal node);
* 2. a DC sweep of a replica of the tail device (npn13G2, Nx = 10, as in cells/tail.spice) with
*    self-heating off and dtemp set to that rise (held at the operating temperature, design review
*    DR-7), its base at that voltage and its emitter through the emitter coil's DC resistance,
*    gives the knee: the V_CE at which I_C falls 5% below its value at V_CE = 1 V.
* Figure (meas/post_headroom.py): vce_margin_mv = least V_CE - knee, one per mode.
* Transients: 2, 40 ns each; DC sweeps: 2.
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
* knee replica: its own base source and collector sweep source
.param vbk=0.9 dtk=0
VBK bk 0 {vbk}
VCK ck 0 1.0
XQK ck bk ek 0 npn13G2 Nx=10 selft=0 dtemp={dtk}
XLK ek 0 coil_emitter
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.cs) v(xh.xdut.e) v(xh.xdut.vb) v(xh.xdut.xt.xq.t) l.xh.xdut.xle.le#branch v(ck) v(ek) i(vck)
let runs = 0
foreach lnv 1 0
  alterparam lnp=$lnv
  alterparam b1=1
  alterparam b0=1
  alterparam vt=0.2
  reset
  tran 2p 40n 20n 8p
  let runs = runs + 1
  wrdata hr-tran-{$lnv}.txt v(xh.xdut.cs) v(xh.xdut.e) v(xh.xdut.vb) v(xh.xdut.xt.xq.t) l.xh.xdut.xle.le#branch
  meas tran vbop avg v(xh.xdut.vb) from=30n to=40n
  meas tran dtop avg v(xh.xdut.xt.xq.t) from=30n to=40n
  alterparam vbk=$&vbop
  alterparam dtk=$&dtop
  reset
  dc vck 0.05 1.3 0.005
  wrdata hr-knee-{$lnv}.txt v(ck) v(ek) i(vck)
end
echo "transients = $&runs"
.endcontrol
.end
