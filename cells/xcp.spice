* xcp
.subckt xcp OUTP OUTN CS PW VDD VSS
* W = 200 um (40 x 5 um), L = 0.13 um: V_GS at 1.5 mA about 0.62 V at ss_cold with body effect,
* where 300 um gains only 25 mV for 50% more capacitance; loop gain about 3 in LP at ss_cold.
* 1.5 mA each in LN, 0.75 mA in LP. Common-centroid ABBA with dummies.
XM1 OUTP OUTN CS PW sg13_lv_nmos w=200u l=0.13u ng=40
+ ad=38.0e-12 as=39.5e-12 pd=215.2u ps=225.8u
XM2 OUTN OUTP CS PW sg13_lv_nmos w=200u l=0.13u ng=40
+ ad=38.0e-12 as=39.5e-12 pd=215.2u ps=225.8u
* ISOLATED P-WELL
* The body sits on VSS at DC and follows VDD through the isolbox's junction above about
* 100 kHz, which takes the body's share (about 17 MHz/V) out of the fast supply pushing.
* The isolbox itself (PW to its NWell ring on VDD to the substrate) is no Magic device: it sits
* in the drawing's wiring include (core_wires), sized from the drawn box.
XRPW PW VSS VDD rppd w=0.5u l=100u b=75
.ends xcp
