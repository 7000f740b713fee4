pushing_gnd: fast supply pushing with VTUNE and VVAR held to ground (datasheet only)
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/gate_start.spice
.ic v(xh.xdut.outp)={vdd+0.005} v(xh.xdut.outn)={vdd-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
let runs = 0

* AT THE KVCO PEAK, WHERE THE GATES' LAG COSTS MOST
* gates held to 10 ns, read 11-14 ns; 30 mV inward at 14.5 ns, read 17.5-20.5 ns
alterparam vref=0
alterparam sdc=0
alterparam sstep=1
alterparam tvdd=14.5n
alterparam vt=0.6
foreach lnv 1 0
  foreach b1v 0 1
    foreach b0v 0 1
      alterparam lnp=$lnv
      alterparam b1=$b1v
      alterparam b0=$b0v
      reset
      * stop at 21.3 ns: at 20.6 and 21.0 ns most runs ended with "timestep too small" at the
      * bias block's npn13G2 on their last time point (design notes 61, 68; gear too, in 2 of 8)
      tran 2p 21.3n 11n 8p
      let runs = runs + 1
      wrdata push-g-{$lnv}-{$b1v}{$b0v}-0.6.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
