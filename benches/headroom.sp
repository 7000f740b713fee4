headroom: tail's least V_CE while oscillating against its knee at the operating temperature
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice

* KNEE REPLICA
* tail devices of cells/tail.spice, self-heating off and dtemp set to the oscillating run's rise
* (held at the operating temperature, DR-7); emitters through the tail's R_x and the coil
.param vbk=0.9 dtk=0
VBK bk 0 {vbk}
VCK ck 0 1.0
XQK0 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK1 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK2 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK3 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK4 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK5 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK6 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK7 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK8 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XQK9 ck bk ek 0 npn13G2 Nx=1 selft=0 dtemp={dtk}
XRXK ek ekx 0 rppd w=20u l=2.3u b=0
XLK ekx 0 coil_emitter

* OPERATING TEMPERATURE
* the extraction names the ten tail devices x21 to x30 (x20 before the tail's local MIM); x21's
* rise stands for all ten

* START
* kicked as bench osc (design note 96); reltol 1e-4 (design note 97)
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.cs) v(xh.xdut.xt.ei) v(xh.xdut.vb) v(xh.xdut.xt.x21.t) l.xh.xdut.xle.le#branch v(ck) v(ek) i(vck)
let runs = 0
alterparam kick=1
* MODES: LN, then LP; band 11 at Vtune 0.2 V, the largest swing and deepest CS dip
foreach lnv 1 0
  alterparam lnp=$lnv
  alterparam b1=1
  alterparam b0=1
  alterparam vt=0.2
  reset
  * post_headroom reads 12-20 ns
  tran 2p 20n 10n 8p
  let runs = runs + 1
  wrdata hr-tran-{$lnv}.txt v(xh.xdut.cs) v(xh.xdut.xt.ei) v(xh.xdut.vb) v(xh.xdut.xt.x21.t) l.xh.xdut.xle.le#branch
  meas tran vbop avg v(xh.xdut.vb) from=12n to=20n
  meas tran dtop avg v(xh.xdut.xt.x21.t) from=12n to=20n
  * knee sweep at the operating base voltage and temperature rise
  alterparam vbk=$&vbop
  alterparam dtk=$&dtop
  reset
  dc vck 0.05 1.3 0.005
  wrdata hr-knee-{$lnv}.txt v(ck) v(ek) i(vck)
end
echo "transients = $&runs"
.endcontrol
.end
