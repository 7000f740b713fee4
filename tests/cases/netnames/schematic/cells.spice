* core as drawn in the schematic: the varactor one instance, its nets xvar.<net>
.subckt varactor OUTP OUTN VTUNE VVAR VDD VSS
XRL1 VVAR T1 VDD rppd w=0.5u l=95u b=5
XCcp0 GP0 OUTP cap_cmim w=36.8u l=36.8u
XMvp0 VTUNE GP0 VTUNE VTUNE sg13_lv_pmos w=80u l=0.5u ng=16
XMvp1 VTUNE GP1 VTUNE VTUNE sg13_lv_pmos w=80u l=0.5u ng=16
.ends varactor
.subckt core OUTP OUTN VTUNE VVAR VDD VSS
XVAR OUTP OUTN VTUNE VVAR VDD VSS varactor
.ends core
