* harness
.subckt harness VDD VDIG VSS VT LN_S EB_S ET_S B1_S B0_S DP DN QP QN divgate=0 irefon=1 vvaron=1

* PIN BUFFERS
* kit standard cells on VDIG, so each raw pin sees real edges and a real source impedance
XPLN LN LN_S VDIG VSS sg13g2_buf_2
XPEB EB EB_S VDIG VSS sg13g2_buf_2
XPET ET ET_S VDIG VSS sg13g2_buf_2
XPB1 B1 B1_S VDIG VSS sg13g2_buf_2
XPB0 B0 B0_S VDIG VSS sg13g2_buf_2

* REFERENCE CURRENT
* irefon 0, vvaron 0: that source off, an open (bench off)
IREF VDD IREF {100u*irefon}
RIREF VDD IREF {irefon > 0.5 ? 1meg : 1e15}

* LOOP FILTER OUTPUT
* rvt 1 kohm; a bench that steps Vtune inside a run may drive it through 50 ohm
* 10 pF returned to VDD (vref = 1) or to VSS (vref = 0, held to ground, datasheet only)
RVT VT VTUNE {rvt}
CVTD VTUNE VDD {10p*vref + 1e-18}
CVTS VTUNE VSS {10p*(1 - vref) + 1e-18}

* GATE BIAS SOURCE
* stacked on VDD like VT: its level less the corner's nominal {vdd}, through 10 kohm
BVAR VVS VSS V=v(VDD)*{vref} + {vvar - vref*vdd}
RVAR VVS VVAR {vvaron > 0.5 ? 10k : 1e15}

XDUT VDD VSS VTUNE VVAR IREF EB ET LN B1 B0 DP DN vco

* DIVIDER LOAD
* divgate 1: the divider's supply follows EN_TAIL, as the synthesizer enables its divider with
* the VCO; an idle CML divider free-runs at GHz and sets the step through a 24 us wait
BDDD VDDD VSS V={vdd*(1 - divgate)} + {vdd*divgate}*0.5*(1 + tanh((v(ET) - {0.5*vdig})/0.02))
XDIV DP DN QP QN VDDD VSS cml_div2
.ends harness
