* tb

* RUN PARAMETERS
* lnp: 1 low noise, 0 low power. vref: 1 VTUNE and VVAR stacked on VDD (the application
* condition), 0 held to ground. sdc/sstep: the supply starts at, or steps by (at tvdd, 1 ns
* edge, and back at tvdd2), pstep. iinj: test current per 1.5 mA of the mode's tail current, drawn from CS at
* tinj. dvt: Vtune step at tvt. macro: 0 leaves the macro and its test current out, so that
* a bench's fixtures run alone on the same supplies and pins.
.param lnp=1 b1=0 b0=1 vt=0.6 vvar=0 vref=1 rvt=1k dvt=0 tvt=1 et0=1 ten=1 sdc=0 sstep=0 tvdd=1
+ iinj=0 tinj=1 tvdd2=2 kick=0 macro=1
* 30 mV inward from the corner's supply, never outside 1.14-1.26 V (DR-7)
.param pstep={vdd < 1.19 ? 0.03 : -0.03}

* SUPPLIES
VDD vdd 0 PWL(0 {vdd+sdc*pstep} {tvdd} {vdd+sdc*pstep} {tvdd+1n} {vdd+(sdc+sstep)*pstep}
+ {tvdd2} {vdd+(sdc+sstep)*pstep} {tvdd2+1n} {vdd+sdc*pstep})
VDIG vdig 0 {vdig}

* TUNING SOURCE
* stacked on VDD: its level less the corner's nominal {vdd}, so V_GW at a given Vtune is the
* same at every corner and every supply change is carried
VTSTEP vtstep 0 PWL(0 0 {tvt} 0 {tvt+0.2n} {dvt})
BVT vt 0 V=v(vdd)*{vref} + {vt - vref*vdd} + v(vtstep)

* PINS
VLN lns 0 {lnp*vdig}
VEB ebs 0 {vdig}
VET ets 0 PWL(0 {et0*vdig} {ten} {et0*vdig} {ten+0.1n} {vdig})
VB1 b1s 0 {b1*vdig}
VB0 b0s 0 {b0*vdig}

.if (macro == 1)
XH vdd vdig 0 vt lns ebs ets b1s b0s dp dn qp qn harness

* TEST CURRENT
* injected at the macro's CS net; bench phase_noise checks that the pair's current moved
VIINJ xh.xdut.cs ninj 0
IINJ ninj 0 PWL(0 0 {tinj} 0 {tinj+0.5n} {iinj*(1+lnp)})

* START KICK
* kick=1: 0.1 ns of 10 mA (LN) or 3 mA (LP) across the tank sets about the final swing at once,
* and the operating point stays that of the idle tank. An .ic at full swing instead holds CS
* and VB off their levels in the operating point: the tail ran at 2.50 mA against 2.97 for
* microseconds (tt, LN, band 11).
IKICK xh.xdut.outn xh.xdut.outp PWL(0 0 10p {kick*(3m+7m*lnp)} 110p {kick*(3m+7m*lnp)} 120p 0)

* PAIR P-WELL
* 0 V in the operating point (its 4 Mohm tie sets 30 uV): with the bias block extracted, the
* transient's operating point settled with PW at -8.55 V, LN band 11 running 55 MHz high
* (design note 100)
.nodeset v(xh.xdut.pw)=0
.ic v(xh.xdut.pw)=0
.endif
