* buf: differential NMOS source-follower buffer between the tank and the CML divider
*
* OUTP/OUTN are the tank nodes (DC at VDD through the coil's center tap, +-0.19 V peak per side in LP,
* up to +-0.4 V in LN, 2.2 to 2.7 GHz). Each side: an sg13_lv NMOS follower, drain on VDD, and a sink
* of ten repeated bias units (the bias block's diode unit, w=2u l=1u, 50 uA, gate on VBN), so about
* 0.5 mA a side. The follower's source sits at VDD - V_GS (body effect included), too low for the
* divider's clock pair, so each output is AC coupled through cap_cmim to DIVP/DIVN and the divider
* sets its own input common mode (Design review, DR-4).
* Junction areas follow the kit's finger formula (0.34 um outer, 0.38 um shared diffusions).
* Measured on the schematic by work/h2/buf_dev.sp (signoff sim at tt, ss_cold, ff_hot_lowv, ff_hot and
* ss_cold_highv; tank stood in for by a sine at VDD through 10 ohm, cml_div2 as load): DIVP-DIVN
* 571 to 606 mVppd for 0.38 V differential peak in (LP-like), 1135 to 1200 mVppd for 0.76 V (LN-like),
* 2.2 and 2.7 GHz, divider toggling at f_in/2 throughout; 0.94 to 1.02 mA from VDD for both sides;
* input capacitance 27.6 to 29.8 fF a side (AC, small signal, 5 fF gate-lead estimate included).

.subckt buf OUTP OUTN DIVP DIVN VBN VDD VSS

* followers: 40u/0.13u at 0.5 mA keeps V_GS low enough that the source stays above the sinks'
* V_DS,sat at ss_cold, 1.14 V, while the gate's own capacitance stays far inside 60 fF a side
XMFP VDD OUTP SP VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMFN VDD OUTN SN VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* sink of the OUTP follower: ten repeated bias units, about 0.5 mA; it must slew the load
* (hand estimate: about 50 fF at 0.35 V peak and 2.7 GHz needs about 0.3 mA)
XMSP1 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP2 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP3 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP4 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP5 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP6 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP7 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP8 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP9 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP10 SP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink of the OUTN follower: ten repeated bias units, about 0.5 mA; it must slew the load
* (hand estimate: about 50 fF at 0.35 V peak and 2.7 GHz needs about 0.3 mA)
XMSN1 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN2 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN3 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN4 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN5 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN6 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN7 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN8 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN9 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN10 SN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output coupling: 16u x 16u cap_cmim, about 380 fF, against about 25 fF of divider input keeps the
* capacitive division near 0.94; corner from the divider's 20 kohm bias about 20 MHz
XCCP SP DIVP cap_cmim w=16u l=16u
XCCN SN DIVN cap_cmim w=16u l=16u

* wire load estimate: gate lead from the tank, each side
CWGP OUTP VSS 5f
CWGN OUTN VSS 5f
* wire load estimate: follower source net with the coupling capacitor's bottom plate, each side
CWSP SP VSS 10f
CWSN SN VSS 10f
* wire load estimate: route from the coupling capacitor to the divider, each side
CWDP DIVP VSS 5f
CWDN DIVN VSS 5f
.ends buf
