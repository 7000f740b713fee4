phase_noise: ESTIMATE of the phase noise at 1 MHz offset from .noise and transient runs
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice
.include benches/tb.spice
.include benches/tail_fixture.spice

* RUN KIND
* fx 1: the noise fixtures; sl 1: the slope fixture; each with macro=0, so the macro's 24
* transients carry no fixture and no fixture run carries the macro
.param fx=0 sl=0

* TAIL FIXTURE
.if (fx == 1)
XFX vdd vdig 0 lns ebs ets fxnout tail_fixture
.endif

* VARACTOR FIXTURE
* tank ports at AC ground (the coil is a few ohm at 1 MHz), VTUNE ideal (its noise is printed
* apart), VVAR as in the harness; each segment's gate noise read as the mean of its two sides
.if (fx == 1)
XVF vdd vdd vtf vvf vdd 0 varactor
VTF vtf 0 {vt}
VVFS vvfs 0 {vvar}
RVF vvfs vvf 10k
BGA0 ga0 0 V=0.5*(v(xvf.gp0) + v(xvf.gn0))
BGA1 ga1 0 V=0.5*(v(xvf.gp1) + v(xvf.gn1))
BGA2 ga2 0 V=0.5*(v(xvf.gp2) + v(xvf.gn2))
.endif

* PAIR DEVICE FIXTURE
* one xcp device at the pair's balanced point (gate and drain on VDD, source on a CS node set by
* its current, body on VSS as PW sits at DC), at half the mode's tail current and at the whole;
* drain noise current through a 0 V sense and a 1 V/A CCVS, g_m from .ac with the gates driven
.param ipf={1.5m*(1 + lnp)}
.if (fx == 1)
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
.endif

* SLOPE FIXTURE
* Each segment's frequency slope K_i (gate-bias term): the varactor alone, driven across its
* tank ports by the transient's own amplitude sa, its gates' mean held at bias (plus d_i) by an
* R-L that is open at f0 (200 nH, 3 kohm at 2.4 GHz; 400 ohm damps it, settled by 2 ns). One
* copy a case: as is, VTUNE stepped by dvt, and each segment's gates moved by +-dg. The post
* scales the segments' capacitance slopes by the transient's Kvco over the Vtune copy's.
* Central differences: one-sided ones from the plain copy saved three copies but moved a
* slope by up to 11 MHz/V (design note 103).
.param sa=1 dg=20m
.subckt varactor_held OUTP OUTN VTUNE VVAR VDD VSS d0=0 d1=0 d2=0
XV OUTP OUTN VTUNE VVAR VDD VSS varactor
BH0 h0 0 V=v(VVAR) + {d0}
BH1 h1 0 V=v(xv.t1) + {d1}
BH2 h2 0 V=v(xv.t2) + {d2}
LHP0 xv.gp0 lp0 200n
RHP0 lp0 h0 400
LHN0 xv.gn0 ln0 200n
RHN0 ln0 h0 400
LHP1 xv.gp1 lp1 200n
RHP1 lp1 h1 400
LHN1 xv.gn1 ln1 200n
RHN1 ln1 h1 400
LHP2 xv.gp2 lp2 200n
RHP2 lp2 h2 400
LHN2 xv.gn2 ln2 200n
RHN2 ln2 h2 400
.ends varactor_held
.if (sl == 1)
VSLP slp 0 SIN({vdd} {0.5*sa} 2.4g)
VSLN sln 0 SIN({vdd} {-0.5*sa} 2.4g)
VSLT slt 0 {vt}
VSLV slv 0 {vt + dvt}
VSLR slr 0 {vvar}
VPB slp pb 0
VNB sln nb 0
XSB pb nb slt slr vdd 0 varactor_held
VPV slp pv 0
VNV sln nv 0
XSV pv nv slv slr vdd 0 varactor_held
VPU0 slp pu0 0
VNU0 sln nu0 0
XSU0 pu0 nu0 slt slr vdd 0 varactor_held d0={dg}
VPD0 slp pd0 0
VND0 sln nd0 0
XSD0 pd0 nd0 slt slr vdd 0 varactor_held d0={-dg}
VPU1 slp pu1 0
VNU1 sln nu1 0
XSU1 pu1 nu1 slt slr vdd 0 varactor_held d1={dg}
VPD1 slp pd1 0
VND1 sln nd1 0
XSD1 pd1 nd1 slt slr vdd 0 varactor_held d1={-dg}
VPU2 slp pu2 0
VNU2 sln nu2 0
XSU2 pu2 nu2 slt slr vdd 0 varactor_held d2={dg}
VPD2 slp pd2 0
VND2 sln nd2 0
XSD2 pd2 nd2 slt slr vdd 0 varactor_held d2={-dg}
.endif

* START
* 1 pC across the tank at 20 ps, the operating point left balanced: the swing is near its level
* within 2 ns (an imbalance set by .ic moves the bias filter's operating point, design note 60)
.if (macro == 1)
IPNK xh.xdut.outn xh.xdut.outp PULSE(0 10m 20p 10p 10p 90p 1)
.endif

* GATE HOLD
* The start servo of benches/gate_start.spice, except that each segment's two gates are held on
* their common mode: the two sides swing in antiphase, so the sensed mean carries almost no f0
* and the held tank runs at its free frequency (a per-gate sense moves it by 18 MHz, LN band 11,
* and the release then needs 8 ns to settle). Held to thold, then again from the Vtune step on,
* where Kvco's second read is taken with the gates held.
.param gsv=2.4m thold=4n
.if (macro == 1)
VSWIN swin 0 PWL(0 1 {thold} 1 {thold+1n} 0 {tvt} 0 {tvt+0.1n} 1)
BVTS vt xh.vtune I={1/50}*(v(vt) - v(xh.vtune))*v(swin)
ECM0 acm0 0 VOL={0.5*(v(xh.xdut.xcore.xvar_gp0) + v(xh.xdut.xcore.xvar_gn0))}
RCM0 acm0 mcm0 1k
CCM0 mcm0 0 0.5p
BSP0 0 xh.xdut.xcore.xvar_gp0 I={gsv}*(v(xh.vvar) - v(mcm0))*v(swin)
BSN0 0 xh.xdut.xcore.xvar_gn0 I={gsv}*(v(xh.vvar) - v(mcm0))*v(swin)
ECM1 acm1 0 VOL={0.5*(v(xh.xdut.xcore.xvar_gp1) + v(xh.xdut.xcore.xvar_gn1))}
RCM1 acm1 mcm1 1k
CCM1 mcm1 0 0.5p
BSP1 0 xh.xdut.xcore.xvar_gp1 I={gsv}*(v(xh.xdut.xcore.xvar_t1) - v(mcm1))*v(swin)
BSN1 0 xh.xdut.xcore.xvar_gn1 I={gsv}*(v(xh.xdut.xcore.xvar_t1) - v(mcm1))*v(swin)
ECM2 acm2 0 VOL={0.5*(v(xh.xdut.xcore.xvar_gp2) + v(xh.xdut.xcore.xvar_gn2))}
RCM2 acm2 mcm2 1k
CCM2 mcm2 0 0.5p
BSP2 0 xh.xdut.xcore.xvar_gp2 I={gsv}*(v(xh.xdut.xcore.xvar_t2) - v(mcm2))*v(swin)
BSN2 0 xh.xdut.xcore.xvar_gn2 I={gsv}*(v(xh.xdut.xcore.xvar_t2) - v(mcm2))*v(swin)
.endif

* itl1=300: the whole macro's operating point needed more than 100 iterations
.options method=trap reltol=1e-4 itl1=300
.control
set wr_singlescale
set wr_vecnames
let runs = 0

* NOISE FIXTURES
* .noise leaves its integrated plot current; `setplot previous` steps to its spectrum
alterparam macro=0
alterparam fx=1
save onoise_spectrum v(fxnout) v(ga0) v(ga1) v(ga2) v(pfn1) v(pfn2)

* gate-bias noise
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

* tail and pair device
foreach lnv 1 0
  alterparam lnp=$lnv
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
end
alterparam fx=0

* OSCILLATION, TEST CURRENT, VTUNE STEP
* started held to 4 ns, released by 5 ns, read 6.75-9.25 ns; 2% more pair current from 9.25 ns,
* read 12.25-14.75 ns; Vtune 50 mV toward mid-range at 14.75 ns through 50 ohm with the gates
* held again, read 16.25-18.75 ns. Then the slope fixture, 4 ns at the amplitude read 6.75-9.25 ns,
* read 2-4 ns.
alterparam rvt=50
alterparam iinj=30e-6
alterparam tinj=9.25n
alterparam tvt=14.75n
foreach lnv 1 0
  alterparam lnp=$lnv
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
        alterparam macro=1
        alterparam sl=0
        reset
        delete all
        save v(xh.xdut.outp) v(xh.xdut.outn) l.xh.xdut.xl.l1#branch l.xh.xdut.xl.l2#branch
+ i(viinj) v(xh.vtune) v(xh.xdut.pw)
        tran 2p 18.75n 6.5n 8p
        let runs = runs + 1
        wrdata pn-tran-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(xh.xdut.outp) v(xh.xdut.outn)
+ l.xh.xdut.xl.l1#branch l.xh.xdut.xl.l2#branch i(viinj) v(xh.vtune) v(xh.xdut.pw)
        let vdt = v(xh.xdut.outp) - v(xh.xdut.outn)
        meas tran w1_vppd pp vdt from=6.75n to=9.25n
        let sav = w1_vppd/2
        alterparam sa=$&sav
        alterparam macro=0
        alterparam sl=1
        reset
        delete all
        * 4 ns at a 16 ps ceiling (26 steps a cycle of the ideal drive): the slopes within
        * 0.7 MHz/V of 7 ns at 4 ps, at a third of the CPU (design note 103)
        tran 1p 4n 0 16p
        let ib = 0.5*(i(vpb) - i(vnb))
        let iv = 0.5*(i(vpv) - i(vnv))
        let iu0 = 0.5*(i(vpu0) - i(vnu0))
        let id0 = 0.5*(i(vpd0) - i(vnd0))
        let iu1 = 0.5*(i(vpu1) - i(vnu1))
        let id1 = 0.5*(i(vpd1) - i(vnd1))
        let iu2 = 0.5*(i(vpu2) - i(vnu2))
        let id2 = 0.5*(i(vpd2) - i(vnd2))
        wrdata pn-slope-{$lnv}-{$b1v}{$b0v}-{$vtv}.txt v(slp) v(sln) ib iv iu0 id0 iu1 id1 iu2 id2
      end
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
