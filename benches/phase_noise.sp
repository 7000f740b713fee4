phase_noise: ESTIMATE of the phase noise at 1 MHz offset from .noise, .ac and transient runs
* ngspice has no periodic noise analysis: this bench measures the inputs of the estimate of
* architecture section 4 (formula in docs/phase-noise.md, code in meas/noise.py) and every figure
* it prints is an estimate. Per mode, band and Vtune 0.2, 0.4, 0.6, 0.8, 1.0 V (the second review
* of the plan, case 2: the worst Vtune decides):
* - transient: f0, the differential amplitude A and the tail current, then a 2% step of extra
*   tail current (a test current drawn from CS) and f0 again: the current pushing K_I (Hz/A);
* - .op and .noise of the whole VCO at 1 MHz: the noise voltage on each varactor gate (R_b and
*   the bias source into the gate node);
* - .ac with en_tail low (pair off, clamp on): the loaded tank's differential impedance, whose
*   peak gives R_p and whose -3 dB width gives Q;
* and per mode, on the tail fixture (benches/tail_fixture.spice, the tail as in the macro): the
* tail's output noise current near 2f0 and at 1 MHz (.noise). Kvco comes from f0 over Vtune.
* Figures (meas/post_phase_noise.py): pn_ln_dbc_hz and pn_lp_dbc_hz, one per band (the worst
* Vtune), each contributor apart, the Vtune source's noise per kohm apart (not added).
* Runs: 40 transients, 40 .noise and 40 .ac on the whole VCO, 2 .noise on the tail fixture.
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/tail_fixture.spice
XFX vdd vdig 0 lns fxnout tail_fixture
* differential AC test current into the tank (zero in every other analysis)
IACZ xh.xdut.outn xh.xdut.outp DC 0 AC 1
.ic v(xh.xdut.outp)={vdd+0.1} v(xh.xdut.outn)={vdd-0.1}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) @r.xh.xdut.xle.re[i] @iinj[current] onoise_spectrum
let runs = 0
foreach lnv 1 0
  alterparam lnp=$lnv
  alterparam et0=1
  alterparam iinj=0
  reset
  op
  noise v(fxnout) vt dec 20 0.5meg 2meg
  setplot previous
  wrdata pn-tail-lf-{$lnv}.txt onoise_spectrum
  noise v(fxnout) vt lin 121 4.0g 6.4g
  setplot previous
  wrdata pn-tail-hf-{$lnv}.txt onoise_spectrum
  foreach b1v 0 1
    foreach b0v 0 1
      foreach vtv 0.2 0.4 0.6 0.8 1.0
        alterparam b1=$b1v
        alterparam b0=$b0v
        alterparam vt=$vtv
        alterparam et0=0
        alterparam iinj=0
        reset
        op
        ac lin 161 1.8g 3.4g
        let zd = v(xh.xdut.outp) - v(xh.xdut.outn)
        wrdata pn-z-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt zd
        alterparam et0=1
        alterparam iinj=30e-6
        alterparam tinj=30n
        reset
        op
        noise v(xh.xdut.xvar.gp) vt lin 3 0.5meg 1.5meg
        setplot previous
        wrdata pn-gate-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt onoise_spectrum
        tran 2p 52n 15n 8p
        let runs = runs + 1
        wrdata pn-tran-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn) @r.xh.xdut.xle.re[i] @iinj[current]
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
