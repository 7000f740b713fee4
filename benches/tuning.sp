tuning: each mode and band at Vtune 0.2 and 1.0 V, the whole VCO on transistors
* Figures (printed by meas/post_tuning.py from the tables this deck writes):
*   f_bottom_ghz  lowest frequency over the bands and Vtune 0.2-1.0 V, one per mode
*   f_top_ghz     highest frequency, one per mode
*   overlap_mhz   overlap of each adjacent pair of bands' ranges, per mode (3 pairs)
*   band_order_faults  adjacent bands whose order is not monotonic (DR-9: code 00 lowest)
*   gate_offset_mv, drift_mhz_per_us  the worse varactor gate's residual offset of its average
*                 from its settled level VVAR, and the frequency drift over the window (DR-6)
* Varactor gates start at VVAR through the operating point, which is where each gate's average
* settles (no DC current through Rb). The swing's build-up moves each average by some mV, which
* relaxes only through R_b C_g (about 15 us); no charge-balanced first pass corrects it (pending).
* Transients: 16 (2 modes x 4 bands x 2 Vtune), 40 ns each from a 10 mV differential start.
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(xh.xdut.xvar.gp) v(xh.xdut.xvar.gn) v(xh.vvar)
let runs = 0
foreach lnv 1 0
  foreach b1v 0 1
    foreach b0v 0 1
      foreach vtv 0.2 1.0
        alterparam lnp=$lnv
        alterparam b1=$b1v
        alterparam b0=$b0v
        alterparam vt=$vtv
        reset
        tran 2p 40n 20n 8p
        let runs = runs + 1
        wrdata tun-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(xh.xdut.xvar.gp) v(xh.xdut.xvar.gn) v(xh.vvar)
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
