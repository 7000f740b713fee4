ctrl_sim: vco_ctrl through d_cosim driving the Verilog-A model vco_model
* Run by meas/ctrl_sim.py, which fills in the @NAMES@ and checks the table it writes.
.include @HEADER@
.include @STDCELLS@

* SCHEDULE (s)
* Requests change half a period after a clock edge; each step leaves the logic its
* synchroniser (3 edges) and its count before the next one.
.param tck=25n
.param trst=212.5n
.param ten=312.5n
.param tet={ten + 2.5*tck + 960*tck}
.param tb1={tet + 300n}
.param tb2={tb1 + 700n}
.param tb3={tb2 + 700n}
.param tm={tb3 + 700n}
.param tet2={tm + 3.5*tck + 960*tck}
.param toff={tet2 + 300n}
.param ton2={toff + 400n}
.param trst2={ton2 + 300n + 7.3n}
.param tstop={trst2 + 100n}
.csparam tstop={tstop}

* SUPPLIES
vdd vdd 0 {vdd}
vdg vdg 0 {vdig}
vtune vtune 0 {vdd - 0.6}

* REFERENCE CLOCK
* 40 MHz, 0.2 ns edges, through a kit buffer on vdig
vclk clk_in 0 pulse(0 {vdig} 0 0.2n 0.2n 12.3n {tck})
xbclk clk clk_in vdg 0 sg13g2_buf_2

* REQUESTS
* en, then LN in bands 00, 01, 10, 11, LP, power-down, enable again, asynchronous reset
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdig} {trst2} {vdig} {trst2+0.2n} 0)
ven en 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdig} {toff} {vdig} {toff+0.2n} 0 {ton2} 0 {ton2+0.2n} {vdig})
vlnr ln_req 0 pwl(0 {vdig} {tm} {vdig} {tm+0.2n} 0)
vbr1 br1 0 pwl(0 0 {tb2} 0 {tb2+0.2n} {vdig})
vbr0 br0 0 pwl(0 0 {tb1} 0 {tb1+0.2n} {vdig} {tb2} {vdig} {tb2+0.2n} 0 {tb3} 0 {tb3+0.2n} {vdig})

* LOGIC
aadc [clk rst_n en ln_req br1 br0] [dclk drst den dlnr dbr1 dbr0] adc_in
* One threshold: a band between in_low and in_high gives X at a sample inside a fast
* edge, which Icarus takes as a second posedge (0-x-1); the count then ran 47 cycles short.
.model adc_in adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig})
adut [dclk drst den dlnr dbr1 dbr0] [deb det dln db1 db0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@VVP@"]
* The pins come straight from the bridges at vdig levels: kit buffers on the five pins
* cut the step to about 45 ps all along and made the run 150 times longer.
adac [deb det dln db1 db0] [en_bias en_tail ln b1 b0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdig} t_rise=0.1n t_fall=0.1n)

* VCO MODEL
* typical-corner defaults of model/vco.va
nvco outp outn vdd 0 vtune en_tail ln b1 b0 vco
.model vco vco_model

* FINE STEPS
* breakpoints about every 47 ps over 40 ns from 100 ns after each en_tail rise, for
* about 30 samples a cycle in the read windows; elsewhere the step is held to 0.5 ns.
* Their times miss the clock's corners: breakpoints that nearly coincide with the clock's
* made ngspice crawl (a run past 300 s instead of about 70 s).
vw1 w1 0 pulse(0 1m {tet+102.5137n} 47p 47p 47p 190p 210)
vw2 w2 0 pulse(0 1m {tb1+377.5137n} 47p 47p 47p 190p 210)
vw3 w3 0 pulse(0 1m {tb2+377.5137n} 47p 47p 47p 190p 210)
vw4 w4 0 pulse(0 1m {tb3+377.5137n} 47p 47p 47p 190p 210)
vw5 w5 0 pulse(0 1m {tet2+102.5137n} 47p 47p 47p 190p 210)
rw1 w1 0 1k
rw2 w2 0 1k
rw3 w3 0 1k
rw4 w4 0 1k
rw5 w5 0 1k

* Gear: from the uic start the trapezoidal rule rings in the model's phase derivative and
* the step control follows the ringing (runs varied from 70 s to past 300 s).
.option method=gear

.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&tstop 0 0.5n uic
wrdata ctrl_sim.dat v(clk) v(rst_n) v(en) v(ln_req) v(br1) v(br0) v(en_bias) v(en_tail) v(ln) v(b1) v(b0) v(outp) v(outn)
.endc
.end
