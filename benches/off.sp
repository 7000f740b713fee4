off: macro VDD current with EN_BIAS and EN_TAIL low and the IREF and VVAR sources off, from transients
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice

* SOURCES
* pins as vco_ctrl holds them when disabled (en_bias, en_tail, ln and band 00 low); VTUNE
* on its loop-filter level stacked on VDD, as benches/tb.spice sets it
.param vref=1 rvt=1k vvar=0 vt=0.6 vvo=0
VDD vdd 0 {vdd}
VDIG vdig 0 {vdig}
BVT vt 0 V=v(vdd) + {vt - vdd}
VLN lns 0 0
VEB ebs 0 0
VET ets 0 0
VB1 b1s 0 0
VB0 b0s 0 0
* IREF source off; VVAR source off (vvo 0) or on at its level (vvo 1); the divider's supply
* follows EN_TAIL, off here
XH vdd vdig 0 vt lns ebs ets b1s b0s dp dn qp qn harness divgate=1 irefon=0 vvaron={vvo}

* backward Euler: nothing oscillates, and it settles without trapezoidal ringing at long steps
.options method=gear maxord=1 reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xh.vvs) v(xh.vvar)
let runs = 0
* post_off reads 20-40 us, and refuses a current that still moves
* RUN 1: off, the configuration's rshunt
* RUN 2: VVAR held at its level, the ladder's current apart
* RUN 3: off, rshunt twice the configuration's 1 Tohm: rshunt's share is twice the drop
foreach k 1 2 3
  if $k = 2
    alterparam vvo=1
  else
    alterparam vvo=0
  end
  reset
  if $k = 3
    option rshunt=2e12
  end
  tran 20n 40u 0 200n
  let runs = runs + 1
  wrdata off-{$k}.txt i(vdd) v(xh.vvs) v(xh.vvar)
end
echo "transients = $&runs"
.endcontrol
.end
