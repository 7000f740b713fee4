* harness: what every bench puts around the VCO macro (architecture section 5).
* - Each raw control pin is driven by a kit standard cell (sg13g2_buf_2) on the digital supply
*   VDIG ({vdig}), so pins see real edges and a real source impedance. The benches drive the
*   buffers' inputs.
* - IREF: 100 uA into the pin from VDD, with 1 Mohm in parallel (the reference's output resistance).
* - VTUNE through 1 kohm with 10 pF to ground (the loop filter's output).
* - VVAR: 0.1 V bench voltage through 10 kohm (the gate-bias source's resistance).
* - The buffer drives the transistor-level CML divide-by-2 fixture on its own supply VDDD ({vdd}).
* Ports: VDD VDIG VSS, VT (tuning source), LN_S EB_S ET_S B1_S B0_S (pin-buffer inputs),
*        DP DN (macro outputs at the divider input), QP QN (divider outputs), E (tail emitter probe).
.subckt harness VDD VDIG VSS VT LN_S EB_S ET_S B1_S B0_S DP DN QP QN
XPLN LN LN_S VDIG VSS sg13g2_buf_2
XPEB EB EB_S VDIG VSS sg13g2_buf_2
XPET ET ET_S VDIG VSS sg13g2_buf_2
XPB1 B1 B1_S VDIG VSS sg13g2_buf_2
XPB0 B0 B0_S VDIG VSS sg13g2_buf_2
IREF VDD IREF 100u
RIREF VDD IREF 1meg
RVT VT VTUNE 1k
CVT VTUNE VSS 10p
VVARS VVS VSS 0.1
RVAR VVS VVAR 10k
XDUT VDD VSS VTUNE VVAR IREF EB ET LN B1 B0 DP DN vco
VDDD VDDD VSS {vdd}
XDIV DP DN QP QN VDDD VSS cml_div2
.ends harness
