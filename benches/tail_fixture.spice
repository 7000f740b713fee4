* tail_fixture: the resonant tail as in the macro, collector noise current read out at NOUT
.subckt tail_fixture VDD VDIG VSS LN_S EB_S ET_S NOUT

* PINS
* kit buffers on VDIG
XPLN LN LN_S VDIG VSS sg13g2_buf_1
XPEB EB EB_S VDIG VSS sg13g2_buf_1
XPET ET ET_S VDIG VSS sg13g2_buf_1

* REFERENCE
* 100 uA with 1 Mohm, as in the harness; AC 1 only names a noise input
IREF VDD IREF DC 100u AC 1
RIREF VDD IREF 1meg

* BIAS AND TAIL
XBW VB_B VB VSSR VSS bias_wires
XB IREF LN EB VB_B VBN VDD VSS VSSR bias
XT CS E VB ET VDD VSS tail
XLE E VSS coil_emitter

* READOUT
* collector at the CS level, 0.6 V, through a 0 V sense; CCVS 1 V/A
VCS CSX VSS 0.6
VSENSE CSX CS 0
HN NOUT VSS VSENSE 1
.ends tail_fixture
