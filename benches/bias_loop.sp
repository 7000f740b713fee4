bias_loop: beta-helper loop gain (Tian's injection) and enable settling of the tail current, both modes
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice

* SOURCES
* pins through the harness's kit buffers; eb0, et0: enable levels before ten
.param lnp=1 eb0=1 et0=1 ten=1u
* harness settings as benches/tb.spice sets them: VTUNE and VVAR referred to VDD
.param vref=1 rvt=1k vvar=0
VDD vdd 0 {vdd}
VDIG vdig 0 {vdig}
VT vt 0 0.6
VLN lns 0 {lnp*vdig}
VEB ebs 0 PWL(0 {eb0*vdig} {ten} {eb0*vdig} {ten+0.1n} {vdig})
VET ets 0 {et0*vdig}
VB1 b1s 0 0
VB0 b0s 0 {vdig}
XH vdd vdig 0 vt lns ebs ets b1s b0s dp dn qp qn harness

* LOOP PROBE
* VLP (0 V) from X to the follower's gate XG: meas/bias_loop.py puts it into the bench's own
* copy of the bias block, which has none; IINJ into X
IINJ 0 xh.xdut.xbi.x DC 0 AC 0

* backward Euler: gear order 2 stopped on "timestep too small" at the HBTs' turn-on
.options method=gear maxord=1 reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.xbi.x) v(xh.xdut.xbi.xg) i(v.xh.xdut.xbi.vlp) l.xh.xdut.xle.le#branch
let runs = 0
* MODES: LN, then LP
foreach lnv 1 0
  * LOOP GAIN
  * operating state, both enables high; run 1 VLP ac 1, run 2 IINJ ac 1
  alterparam lnp=$lnv
  alterparam eb0=1
  alterparam et0=1
  reset
  alter @v.xh.xdut.xbi.vlp[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 50 10 10g
  set pv = $curplot
  alter @v.xh.xdut.xbi.vlp[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 50 10 10g
  let va = {$pv}.v(xh.xdut.xbi.x)
  let vb = {$pv}.v(xh.xdut.xbi.xg)
  let ib = -i(v.xh.xdut.xbi.vlp)
  wrdata bl-ac-{$lnv}.txt va vb ib
  * ENABLE SETTLING
  * en_bias rises at ten, en_tail low (clamp on) as vco_ctrl holds it; tail current from
  * the emitter coil. vco_ctrl's wait from en_bias to en_tail must cover the worst
  * settle_1pct: 20.5 us (ss_cold, LP, schematic); 24 us (8 R_f C_f at wcs) leaves 15%
  alterparam eb0=0
  alterparam et0=0
  reset
  tran 10n 45u 0 20n
  let runs = runs + 1
  let ie = l.xh.xdut.xle.le#branch
  wrdata bl-tran-{$lnv}.txt ie
end
echo "transients = $&runs"
.endcontrol
.end
