tuning: each mode and band at Vtune 0.2 and 1.0 V, the whole VCO on transistors
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/gate_start.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
* reltol 1e-3: frequencies within 0.05% of 1e-4's (design note 94)
.options method=trap reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(xh.vvar) v(xh.xdut.xcore.xvar_t1) v(xh.xdut.xcore.xvar_t2)
+ v(xh.xdut.xcore.xvar_gp0) v(xh.xdut.xcore.xvar_gn0) v(xh.xdut.xcore.xvar_gp1) v(xh.xdut.xcore.xvar_gn1)
+ v(xh.xdut.xcore.xvar_gp2) v(xh.xdut.xcore.xvar_gn2)
let runs = 0

* KICKED, GATES RELEASED AT 6.5 NS, READ 7.7-10.7 NS
alterparam kick=1
alterparam tsv=5.5n
foreach lnv 1 0
  foreach b1v 0 1
    foreach b0v 0 1
      foreach vtv 0.2 1.0
        alterparam lnp=$lnv
        alterparam b1=$b1v
        alterparam b0=$b0v
        alterparam vt=$vtv
        reset
        tran 2p 10.8n 7.5n 8p
        let runs = runs + 1
        wrdata tun-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(xh.vvar)
+ v(xh.xdut.xcore.xvar_t1) v(xh.xdut.xcore.xvar_t2) v(xh.xdut.xcore.xvar_gp0) v(xh.xdut.xcore.xvar_gn0)
+ v(xh.xdut.xcore.xvar_gp1) v(xh.xdut.xcore.xvar_gn1) v(xh.xdut.xcore.xvar_gp2) v(xh.xdut.xcore.xvar_gn2)
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
