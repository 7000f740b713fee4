* core: cross-coupled pair, varactors and band bank on one tank bus (drawn by layout/core.py)
.include cells/xcp.spice
.include cells/varactor.spice
.include cells/cbank.spice

.subckt core OUTP OUTN CS VTUNE VVAR B1 B0 VDD VSS PW
XCP  OUTP OUTN CS PW VDD VSS xcp
XVAR OUTP OUTN VTUNE VVAR VDD VSS varactor
XBNK OUTP OUTN B1 B0 VDD VSS cbank
.ends core
