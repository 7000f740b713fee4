phase_noise: ESTIMATE of the phase noise at 1 MHz offset from .noise and transient runs
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/gate_start.spice
.include benches/tail_fixture.spice

* TAIL FIXTURE
XFX vdd vdig 0 lns ebs ets fxnout tail_fixture

* VARACTOR FIXTURE
* tank ports at AC ground (the coil is a few ohm at 1 MHz), VTUNE ideal (its noise is printed
* apart), VVAR as in the harness; each segment's gate noise read as the mean of its two sides
XVF vdd vdd vtf vvf vdd 0 varactor
VTF vtf 0 {vt}
VVFS vvfs 0 {vvar}
RVF vvfs vvf 10k
BGA0 ga0 0 V=0.5*(v(xvf.gp0) + v(xvf.gn0))
BGA1 ga1 0 V=0.5*(v(xvf.gp1) + v(xvf.gn1))
BGA2 ga2 0 V=0.5*(v(xvf.gp2) + v(xvf.gn2))

* PAIR DEVICE FIXTURE
* one xcp device at the pair's balanced point (gate and drain on VDD, source on a CS node set by
* its current, body on VSS as PW sits at DC), at half the mode's tail current and at the whole;
* drain noise current through a 0 V sense and a 1 V/A CCVS, g_m from .ac with the gates driven
.param ipf={1.5m*(1 + lnp)}
VPFG vdd pfg DC 0 AC 0
VPFD1 vdd pfd1 0
XPF1 pfd1 pfg pfs1 0 sg13_lv_nmos w=200u l=0.13u ng=40
+ ad=38.0e-12 as=39.5e-12 pd=215.2u ps=225.8u
IPF1 pfs1 0 {0.5*ipf}
* 1 uF holds the source at AC ground (1/g_m about 30 ohm), so the channel noise reaches the drain
CPF1 pfs1 0 1u
HPF1 pfn1 0 VPFD1 1
VPFD2 vdd pfd2 0
XPF2 pfd2 pfg pfs2 0 sg13_lv_nmos w=200u l=0.13u ng=40
+ ad=38.0e-12 as=39.5e-12 pd=215.2u ps=225.8u
IPF2 pfs2 0 {ipf}
CPF2 pfs2 0 1u
HPF2 pfn2 0 VPFD2 1

* names the .noise input only
VNIN nin 0 DC 0 AC 1
RNIN nin 0 1k

.ic v(xh.xdut.outp)={vdd+sdc*pstep+0.005} v(xh.xdut.outn)={vdd+sdc*pstep-0.005}
* itl1=300: the whole macro's operating point under .noise needed more than 100 iterations
.options method=trap reltol=1e-4 itl1=300
.control
set wr_singlescale
set wr_vecnames
* .noise leaves its integrated plot current; `setplot previous` steps to its spectrum
save v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xl.l1#branch l.xh.xdut.xl.l2#branch i(viinj)
+ v(xh.vtune) onoise_spectrum v(fxnout) v(ga0) v(ga1) v(ga2) v(pfn1) v(pfn2)
let runs = 0

* GATE-BIAS NOISE
foreach vtv 0.2 0.6 1.0
  alterparam vt=$vtv
  reset
  noise v(ga0) vnin lin 3 0.5meg 1.5meg
  setplot previous
  wrdata pn-gate-{$vtv}-0.txt onoise_spectrum
  noise v(ga1) vnin lin 3 0.5meg 1.5meg
  setplot previous
  wrdata pn-gate-{$vtv}-1.txt onoise_spectrum
  noise v(ga2) vnin lin 3 0.5meg 1.5meg
  setplot previous
  wrdata pn-gate-{$vtv}-2.txt onoise_spectrum
end

* OSCILLATION, TEST CURRENT, VTUNE STEP
* gates released at 10 ns, read 11-14 ns; 2% more pair current from 14.5 ns, read 17.5-20.5 ns;
* Vtune 50 mV toward mid-range at 21 ns through 50 ohm, gates held again to 28 ns, read
* 29.5-32.5 ns
alterparam rvt=50
alterparam iinj=30e-6
alterparam tinj=14.5n
alterparam tvt=21n
alterparam tsv2=21n
foreach lnv 1 0
  alterparam lnp=$lnv
  alterparam et0=1
  reset
  noise v(fxnout) vnin dec 20 0.5meg 2meg
  setplot previous
  wrdata pn-tail-lf-{$lnv}.txt onoise_spectrum
  noise v(fxnout) vnin lin 121 4.0g 6.4g
  setplot previous
  wrdata pn-tail-hf-{$lnv}.txt onoise_spectrum
  * pair device: drain noise at 100 MHz (above its flicker corner) and g_m at 10 MHz
  noise v(pfn1) vnin lin 3 90meg 110meg
  setplot previous
  wrdata pn-pair-noise-{$lnv}-1.txt onoise_spectrum
  noise v(pfn2) vnin lin 3 90meg 110meg
  setplot previous
  wrdata pn-pair-noise-{$lnv}-2.txt onoise_spectrum
  alter @vpfg[acmag] = 1
  ac lin 1 10meg 10meg
  let gm1 = mag(v(pfn1))
  let gm2 = mag(v(pfn2))
  wrdata pn-pair-gm-{$lnv}.txt gm1 gm2
  alter @vpfg[acmag] = 0
  foreach b1v 0 1
    foreach b0v 0 1
      foreach vtv 0.2 0.6 1.0
        alterparam b1=$b1v
        alterparam b0=$b0v
        alterparam vt=$vtv
        if $vtv > 0.7
          alterparam dvt=-0.05
        else
          alterparam dvt=0.05
        end
        reset
        tran 2p 33n 11n 8p
        let runs = runs + 1
        wrdata pn-tran-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn)
+ l.xh.xdut.xl.l1#branch l.xh.xdut.xl.l2#branch i(viinj) v(xh.vtune)
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
