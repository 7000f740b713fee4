* vco: the 2.4 GHz LC VCO macro with the resonantly degenerated npn13G2 tail (hyatail-vco).
.include top/coil_tank.spice
.include top/coil_emitter.spice
.include top/core_parasitics.spice
.include top/bias_parasitics.spice

.subckt vco VDD VSS VTUNE VVAR IREF EN_BIAS EN_TAIL LN B1 B0 DIVP DIVN
XL   OUTP_C OUTN_C VDD coil_tank
* tank bus R and L, CS and E straps, varactor n-well junction, the pair's isolbox (generated
* from the drawing)
XW   OUTP_C OUTN_C OUTP OUTN CS CS_T E E_L VTUNE PW VDD VSS core_wires
XCORE OUTP OUTN CS VTUNE VVAR B1 B0 VDD VSS PW core
XT   CS_T E VB EN_TAIL VDD VSS tail
XLE  E_L VSS coil_emitter
* VB strap R and loop L, the units' own return line to the coil's return (generated)
XBW  VB_B VB VSSR VSS bias_wires
XBI  IREF LN EN_BIAS VB_B VBN VDD VSS VSSR bias
* the buffer taps the bus at the coil's ports
XBUF OUTP_C OUTN_C DIVP DIVN VBN VDD VSS buf
.ends vco
