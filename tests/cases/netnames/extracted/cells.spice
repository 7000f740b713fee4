* core as Magic extracts it: the varactor's nets flat, named xvar_<net>
.subckt core OUTP OUTN VTUNE VVAR VDD VSS
X0 VTUNE xvar_gp0 VTUNE VTUNE sg13_lv_pmos w=80u l=0.5u
X1 VTUNE xvar_gp1 VTUNE VTUNE sg13_lv_pmos w=80u l=0.5u
X2 xvar_gp0 OUTP cap_cmim w=36.8u l=36.8u
X3 VVAR xvar_t1 VDD rppd w=0.5u l=95u b=5
.ends core
