model_tran: tuning staircase and fast supply step, each mode and band, the whole VCO on transistors
* Run by the command benches model and spur (meas/model_bench.py), which fill in the three
* includes and the loops.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include SIGNOFF_STDCELL
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice

* RUN PARAMETERS
* lnp: 1 low noise, 0 low power. VTUNE and VVAR stacked on VDD; VTUNE through 5 ohm into
* the harness's 10 pF: through 50 ohm it still moved 1% of a step 2 ns after the edge, which the
* short holds below can't wait for (design note 94).
.param lnp=1 b1=0 b0=0 vvar=0 vref=1 rvt=5 gsv=2.4m
* 30 mV inward from the corner's supply, never outside 1.14-1.26 V (DR-7)
.param pstep={vdd < 1.19 ? 0.03 : -0.03}

* TIMELINE (ns)
* point  Vtune  gates held  read       use
* 0      1.1    0-1.9       2.6-4.6    fit
* 1      1.0    4.7-5.8     6.5-8.5    compare
* 2      0.8    8.6-9.7     10.4-12.4  fit
* 3      0.6    12.5-13.6   14.3-16.3  compare
* 4      0.4    16.4-17.5   18.2-20.2  fit
* 5      0.1    20.3-21.4   22.1-24.1  fit
* 6      0.2    24.2-25.3   26.0-28.0  compare
*               (held)      31-33      before the supply step
* VDD steps 30 mV inward at 33 (1 ns edge); fast read 35-37, the gates holding their charge.
* The frequency drifts by about 0.3 MHz/ns for a few ns after each release (LN band 11, tt),
* so the supply step waits 5 ns after the last release.

* SUPPLIES
VDD vdd 0 PWL(0 {vdd} 33n {vdd} 34n {vdd+pstep})
VDIG vdig 0 {vdig}

* TUNING SOURCE
* a Vtune staircase with 0.2 ns edges, stacked on VDD
VTST vtst 0 PWL(0 1.1 4.6n 1.1 4.8n 1.0 8.5n 1.0 8.7n 0.8 12.4n 0.8 12.6n 0.6 16.3n 0.6 16.5n
+ 0.4 20.2n 0.4 20.4n 0.1 24.1n 0.1 24.3n 0.2)
BVT vt 0 V=v(vdd) - {vdd} + v(vtst)

* PINS
VLN lns 0 {lnp*vdig}
VEB ebs 0 {vdig}
VET ets 0 {vdig}
VB1 b1s 0 {b1*vdig}
VB0 b0s 0 {b0*vdig}

XH vdd vdig 0 vt lns ebs ets b1s b0s dp dn qp qn harness

* GATE HOLD
* As benches/gate_start.spice, with one window per Vtune point: each gate's average,
* low-passed (0.5 ns), is pulled to its bias level by gsv times its error while swin is 1,
* then the pull fades out over 0.7 ns before the read, and the gate holds its charge.
VSWIN swin 0 PWL(0 1 1.9n 1 2.6n 0 4.6n 0 4.7n 1 5.8n 1 6.5n 0 8.5n 0 8.6n 1 9.7n 1 10.4n 0
+ 12.4n 0 12.5n 1 13.6n 1 14.3n 0 16.3n 0 16.4n 1 17.5n 1 18.2n 0 20.2n 0 20.3n 1 21.4n 1
+ 22.1n 0 24.1n 0 24.2n 1 25.3n 1 26n 0)

ESP0 asp0 0 xh.xdut.xcore.xvar_gp0 0 1
RSP0 asp0 msp0 1k
CSP0 msp0 0 0.5p
BSP0 0 xh.xdut.xcore.xvar_gp0 I={gsv}*(v(xh.vvar) - v(msp0))*v(swin)
ESN0 asn0 0 xh.xdut.xcore.xvar_gn0 0 1
RSN0 asn0 msn0 1k
CSN0 msn0 0 0.5p
BSN0 0 xh.xdut.xcore.xvar_gn0 I={gsv}*(v(xh.vvar) - v(msn0))*v(swin)

ESP1 asp1 0 xh.xdut.xcore.xvar_gp1 0 1
RSP1 asp1 msp1 1k
CSP1 msp1 0 0.5p
BSP1 0 xh.xdut.xcore.xvar_gp1 I={gsv}*(v(xh.xdut.xcore.xvar_t1) - v(msp1))*v(swin)
ESN1 asn1 0 xh.xdut.xcore.xvar_gn1 0 1
RSN1 asn1 msn1 1k
CSN1 msn1 0 0.5p
BSN1 0 xh.xdut.xcore.xvar_gn1 I={gsv}*(v(xh.xdut.xcore.xvar_t1) - v(msn1))*v(swin)

ESP2 asp2 0 xh.xdut.xcore.xvar_gp2 0 1
RSP2 asp2 msp2 1k
CSP2 msp2 0 0.5p
BSP2 0 xh.xdut.xcore.xvar_gp2 I={gsv}*(v(xh.xdut.xcore.xvar_t2) - v(msp2))*v(swin)
ESN2 asn2 0 xh.xdut.xcore.xvar_gn2 0 1
RSN2 asn2 msn2 1k
CSN2 msn2 0 0.5p
BSN2 0 xh.xdut.xcore.xvar_gn2 I={gsv}*(v(xh.xdut.xcore.xvar_t2) - v(msn2))*v(swin)

.ic v(xh.xdut.outp)={vdd+0.005} v(xh.xdut.outn)={vdd-0.005}

* PAIR P-WELL
* 0 V in the operating point, as benches/tb.spice holds it (design note 100)
.nodeset v(xh.xdut.pw)=0
.ic v(xh.xdut.pw)=0

* START KICK
* as benches/tb.spice: 0.1 ns of 10 mA (LN) or 3 mA (LP) across the tank, about the final swing
IKICK xh.xdut.outn xh.xdut.outp PWL(0 0 10p {3m+7m*lnp} 110p {3m+7m*lnp} 120p 0)
.options method=trap reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.outp) v(xh.xdut.outn) v(vdd) v(xh.vtune)
let runs = 0
foreach lnv LNV
  foreach b1v B1V
    foreach b0v B0V
      alterparam lnp=$lnv
      alterparam b1=$b1v
      alterparam b0=$b0v
      reset
      tran 2p 37.1n 2.5n 8p
      let runs = runs + 1
      wrdata tr-{$lnv}-{$b1v}{$b0v}.txt v(xh.xdut.outp) v(xh.xdut.outn) v(vdd) v(xh.vtune)
    end
  end
end
echo "transients = $&runs"
.endcontrol
.end
