* run at tt, 1.2 V, 27 C
.include cells.spice
.subckt core_wires OUTP_C OUTP
RBP OUTP_C OUTP 0.1105
.ends core_wires
.end
