system: whole VCO on transistors with vco_ctrl through d_cosim, from reset into both modes
.include top/vco.spice
.include benches/cml_div2.spice
.include benches/harness.spice

* RUN PARAMETERS
* band 01 from the logic, Vtune 0.6 V; VTUNE and VVAR stacked on VDD (harness)
.param vt=0.6 vvar=0 vref=1 rvt=1k

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdig 0 {vdig}

* TUNING SOURCE
BVT vt 0 V=v(vdd)*{vref} + {vt - vref*vdd}

* REFERENCE CLOCK
* 40 MHz, 0.2 ns edges, a digital source into the co-simulated logic: through a kit buffer
* its 3,900 edges set the step of the whole macro (over 33 CPU-minutes a corner); bench
* ctrl_sim runs the logic from the kit-buffered clock
ACLK vdig dclk refclk
.model refclk d_osc(cntl_array=[0 2] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=180
+ rise_delay=0.2n fall_delay=0.2n)

* RESET
* asserted at 2 ns (the logic resets on the falling edge), released at 60 ns
VRST rsts 0 PWL(0 {vdig} 2n {vdig} 2.2n 0 60n 0 60.2n {vdig})
XBRST rst_n rsts vdig 0 sg13g2_buf_2

* CONTROL LOGIC
* system_cosim holds vco_ctrl and the bench's requests (en, then ln as soon as en_tail is
* seen); done rises 2 cycles after the second en_tail and ends the run
* one threshold: a sample inside an edge must not read as X (design note 55)
.model tologic adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig})
.model fromlogic dac_bridge(out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n)
.model ctrl d_cosim simulation="ivlng" sim_args=["@VVP@"]
ALIN [rst_n] [drst] tologic
ADUT [dclk drst] [deb det dln db1 db0 ddone] ctrl
ALOUT [deb det dln db1 db0 ddone] [ebs ets lns b1s b0s done] fromlogic

* PAIR P-WELL
* 0 V in the operating point, as benches/tb.spice holds it (design note 100)
.nodeset v(xh.xdut.pw)=0
.ic v(xh.xdut.pw)=0

* START KICK
* ngspice's devices make no noise: EN_TAIL's edge reaches one side of the tank through 2 fF,
* a few mV, as bench startup's 1 mV kick (a start from the drawn asymmetry alone took 20 ns)
CKICK xh.et xh.xdut.outp 2f

* MACRO
* pins through the kit's buffers, IREF, loop filter, VVAR and the CML divider load (harness)
XH vdd vdig 0 vt lns ebs ets b1s b0s dp dn qp qn harness divgate=1

* tmax 10 ns: the tank is off through the two 24 us waits (clamp on, divider unpowered);
* while it runs, its own truncation error sets the step. With 20 ns the tail's npn13G2
* stopped the run at the first en_tail at ff_hot_lowv (timestep too small).
* reltol 1e-3: the swings within 2.4 mVppd of 1e-4's; f0 reads 0.2 to 0.5% low (the
* step grows to 11 to 18 ps while the tank runs), and no row here judges it (design note 95)
.options method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) v(xh.et) v(xh.ln) v(xh.eb) v(done) l.xh.xdut.xle.le#branch
stop when v(done) > 0.5
tran 1n 60u 0 @TMAX@
wrdata system.txt v(dp) v(dn) v(qp) v(qn) v(xh.xdut.outp) v(xh.xdut.outn) v(xh.et) v(xh.ln) v(xh.eb) v(done) l.xh.xdut.xle.le#branch
echo "transients = 1"
.endcontrol
.end
