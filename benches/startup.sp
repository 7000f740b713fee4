startup: low-power mode, band 01, Vtune 0.6 V, from a 1 mV differential kick at tail enable
* The operating point is taken with en_tail low: the clamp holds CS near VDD, the pair is off and
* the tail current and the bias filter are settled (the operating point is their settled state).
* The tank starts with a 1 mV differential offset (.ic) and en_tail's pin buffer input rises at
* 0.5 ns; the swing's 90% time is counted from that edge.
* Figure (meas/post_startup.py): t90_ns, the time from en_tail's edge until the envelope of
* OUTP - OUTN reaches 90% of its final value and stays there.
* Transients: 1, 160 ns.
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.0005} v(xh.xdut.outn)={vdd+sdc*pstep-0.0005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn)
alterparam lnp=0
alterparam et0=0
alterparam ten=0.5n
reset
tran 2p 160n 0 8p
wrdata startup.txt v(xh.xdut.outp) v(xh.xdut.outn)
echo "transients = 1"
.endcontrol
.end
