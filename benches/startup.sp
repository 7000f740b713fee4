startup: low-power mode, band 01, Vtune 0.6 V, 1 mV differential kick at tail enable
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice

* START
* operating point with en_tail low: clamp on, pair off, tail and bias filter settled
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
* 30 ns reads a t90 up to about 13 ns; a longer one fails the measure as not settled,
* never passes. Cut from 80 ns for CI time: 25, 30, 40 and 80 ns records of the
* clean-clone run of ddb169a (ss_cold, two samples) give t90 within 4 ps.
tran 2p 30n 0 8p
wrdata startup.txt v(xh.xdut.outp) v(xh.xdut.outn)
echo "transients = 1"
.endcontrol
.end
