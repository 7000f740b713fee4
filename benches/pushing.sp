pushing: supply pushing in each mode and band at Vtune 0.6 V, from DC to tens of MHz
* The supply steps 30 mV inward from the corner's level (toward 1.2 V; never outside 1.14 to
* 1.26 V, design review DR-7). Two runs per mode and band:
* - fast: from the operating point at the corner's supply, f1 over 20-30 ns, the supply steps at
*   30 ns with a 1 ns edge, f2 over 42-52 ns. The varactor gates hold their charge (R_b C_g is
*   about 15 us), so this is the pushing of supply ripple from the gate-bias corner (about 10 kHz)
*   up to some tens of MHz (the second review of the plan, case 1).
* - DC: from the operating point at the stepped supply (every node settled), f3 over 20-30 ns.
* Figures (meas/post_pushing.py): kpush_mhz_v = the larger magnitude of (f2 - f1) / step and
* (f3 - f1) / step, one per mode and band; kpush_fast_* and kpush_dc_* apart.
* Transients: 16 (2 modes x 4 bands x 2 runs).
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
let runs = 0
alterparam vt=0.6
alterparam tvdd=30n
foreach lnv 1 0
  foreach b1v 0 1
    foreach b0v 0 1
      alterparam lnp=$lnv
      alterparam b1=$b1v
      alterparam b0=$b0v
      alterparam sdc=0
      alterparam sstep=1
      reset
      tran 2p 52n 15n 8p
      let runs = runs + 1
      wrdata push-fast-{$lnv}-{$b1v}{$b0v}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
      alterparam sdc=1
      alterparam sstep=0
      reset
      tran 2p 30n 15n 8p
      let runs = runs + 1
      wrdata push-dc-{$lnv}-{$b1v}{$b0v}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd)
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
