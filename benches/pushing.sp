pushing: supply pushing in each mode and band, from DC to 50 MHz, VTUNE and VVAR on VDD
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/gate_start.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
* reltol 1e-3: pushing within 0.7 MHz/V of 1e-4's and 30% less CPU (design note 94)
.options method=trap reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
let runs = 0

* TWO RUNS A POINT
* both kicked, gates held to 1.8 ns; read 2.8-4.8 ns; supply stepped at 4.8 ns (1 ns edge),
* read 7.3-9.3 ns (2.5 to 4.5 ns after the step)
* a: from the corner's supply, 30 mV inward
* b: settled 30 mV inward, back to the corner's supply
* The frequency still drifts by a megahertz after the gates' release; it drifts alike in both
* runs, so a's change less b's is the step's alone, and b against a at the first read is DC.
alterparam kick=1
alterparam tsv=1.8n
alterparam tvdd=4.8n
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
        tran 2p 9.3n 2.8n 8p
        let runs = runs + 1
        wrdata push-a-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
        alterparam sdc=1
        alterparam sstep=-1
        reset
        tran 2p 9.3n 2.8n 8p
        let runs = runs + 1
        wrdata push-b-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
