* The cells of bench osc
* core, extracted by the project
* core
.subckt core OUTP OUTN CS VDD VSS
XM1 OUTP OUTN CS VSS sg13_lv_nmos w=4u l=0.13u m=10
XM2 OUTN OUTP CS VSS sg13_lv_nmos w=4u l=0.13u m=10
.ends core
* tail, extracted by Magic
.subckt tail CS E VB VSS
X0 CS VB E npn13G2 Nx=1
X1 CS VB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends tail
* bias
.subckt bias VB VDD VSS
XM3 VB VB VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends bias
* sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
.ends sg13g2_buf_2
