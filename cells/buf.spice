* buf: differential NMOS source followers between the tank and the CML divider, MIM-coupled
* levels and currents: schematic, tank stood in for by a sine at VDD, cml_div2 as load
.subckt buf OUTP OUTN DIVP DIVN VBN VDD VSS

* FOLLOWERS
* 40u/0.13u at 0.5 mA: source above the sinks' V_DS,sat at ss_cold, 1.14 V (0.47 V; a
* 10u device left 0.33 V), gate well inside 60 fF a side (28 to 30 fF with the lead)
XMFP VDD OUTP SP VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMFN VDD OUTN SN VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* SINKS
* ten bias units (w=2u l=1u, 50 uA on VBN) a side, 0.5 mA: about 50 fF at 0.35 V peak
* and 2.7 GHz needs 0.3 mA
* OUTP side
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
* OUTN side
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

* OUTPUT COUPLING
* 380 fF against about 25 fF of divider input: 0.94 division; 20 MHz corner with the
* divider's 20 kohm bias; the divider sets its own common mode (DR-4)
* top plate to the divider, so the bottom plate's substrate capacitance loads the sources
XCCP DIVP SP cap_cmim w=16u l=16u
XCCN DIVN SN cap_cmim w=16u l=16u

.ends buf
