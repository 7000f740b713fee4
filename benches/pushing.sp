pushing: supply pushing in each mode and band, from DC to 50 MHz, VTUNE and VVAR on VDD
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/gate_start.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
let runs = 0

* TWO RUNS A POINT
* a: gates held to 10 ns, read 11.1-14.1 ns (settled); 30 mV inward at 14.5 ns, read
*    17.5-20.5 ns (fast); back at 21 ns, read 24-27 ns (fast, back)
* b: settled at the stepped supply, read 11.1-14.1 ns (DC, same time after the start as a)
alterparam vref=1
alterparam tvdd=14.5n
alterparam tvdd2=21n
foreach lnv 1 0
  foreach b1v 0 1
    foreach b0v 0 1
      foreach vtv 0.2 0.6
        alterparam lnp=$lnv
        alterparam b1=$b1v
        alterparam b0=$b0v
        alterparam vt=$vtv
        alterparam sdc=0
        alterparam sstep=1
        reset
        tran 2p 27.1n 11n 8p
        let runs = runs + 1
        wrdata push-a-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
        alterparam sdc=1
        alterparam sstep=0
        reset
        tran 2p 14.2n 11n 8p
        let runs = runs + 1
        wrdata push-b-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
