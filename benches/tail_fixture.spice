* tail_fixture: the resonant tail as it sits in the macro, for .noise of its output current.
* bias -> VB -> tail (npn13G2, base-emitter MIM, clamp) -> E -> coil_emitter -> VSS; the collector
* is held at 0.6 V (the CS node's DC level) through a 0 V sense source, and a CCVS (1 V/A) turns the
* collector's noise current into NOUT's noise voltage (A/rtHz read as V/rtHz).
* Pins: LN_S, EB_S, ET_S drive kit buffers (sg13g2_buf_1 on VDIG) whose outputs are the raw pins.
* IREF: 100 uA with 1 Mohm from VDD, as in the benches' harness (AC 1 only names a noise input).
* Used by benches/tail_noise.sp and benches/phase_noise.sp.
.subckt tail_fixture VDD VDIG VSS LN_S EB_S ET_S NOUT
XPLN LN LN_S VDIG VSS sg13g2_buf_1
XPEB EB EB_S VDIG VSS sg13g2_buf_1
XPET ET ET_S VDIG VSS sg13g2_buf_1
IREF VDD IREF DC 100u AC 1
RIREF VDD IREF 1meg
XB IREF LN EB VB VBN VDD VSS bias
XT CS E VB ET VDD VSS tail
XLE E VSS coil_emitter
VCS CSX VSS 0.6
VSENSE CSX CS 0
HN NOUT VSS VSENSE 1
.ends tail_fixture
