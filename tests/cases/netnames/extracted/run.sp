* run at tt, 1.2 V, 27 C
.option seed=1 rshunt=1e12
.include cells.spice
.subckt vco VDD VSS VTUNE VVAR
XCORE OUTP OUTN VTUNE VVAR VDD VSS core
.ends vco
.subckt harness VDD VSS VT
RVT VT VTUNE 1k
RVAR VDD VVAR 10k
XDUT VDD VSS VTUNE VVAR vco
.ends harness
VDD vdd 0 1.2
XH vdd 0 vt harness
* a gate servo on the extracted core's names
ESP0 asp0 0 xh.xdut.xcore.xvar_gp0 0 1
BSP0 0 xh.xdut.xcore.xvar_gp0 I=2.4m*(v(xh.vvar) - v(asp0))
BSP1 0 xh.xdut.xcore.xvar_gp1 I=2.4m*(v(xh.xdut.xcore.xvar_t1) - v(asp0))
.control
save v(xh.xdut.outp) v(xh.vtune) l.xh.xdut.xle.le#branch
tran 2p 1n
.endc
.end
