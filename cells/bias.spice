* bias: reference mirror, beta helper, VB filter and VBN of the resonant tail
* levels and currents beside the devices: schematic op at tt, LN (LP where it differs)
.subckt bias IREF LN EN VB VBN VDD VSS VSSR

* PIN RESTORE
* en_bias: ENB, ENR
XMEN1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMEP1 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMEN2 ENR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMEP2 ENR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* ln: LNB, LNR
XMLN1 LNB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLP1 LNB LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMLN2 LNR LNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLP2 LNR LNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* IREF INPUT
* every mirror is a self-cascode: L = 4 um (NMOS) or 2 um (PMOS) bottom under a top of
* 4x its W/L, same gate; 0.6% copy error per 0.1 V of output V_DS
* diode, 100 uA, IREF 0.573 V, N1 0.185 V; stays a diode in power-down
XMN1 N1 IREF VSS VSS sg13_lv_nmos w=20u l=4u ng=2 as=3.4p ad=3p ps=22.8u pd=10.6u
XMN1C IREF IREF N1 VSS sg13_lv_nmos w=40u l=2u ng=4 as=6.6p ad=6p ps=45.2u pd=13.4u
* copy, 50 uA into the PMOS diode
XMN2 N2 IREF VSS VSS sg13_lv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMN2C DN IREF N2 VSS sg13_lv_nmos w=20u l=2u ng=2 as=3.4p ad=3p ps=22.8u pd=10.6u
* enable switch in the drain, above the self-cascode (in the gate it added noise)
XMNS GP ENR DN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=11.4u pd=5.6u

* PMOS MIRROR
* unit: w=10u l=2u bottom + w=20u l=1u top, 12.5 uA
* diode, 4 units, 50 uA, GP 0.575 V
XMP1 P1 GP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=6.6p ad=6p ps=45.2u pd=13.4u
XMP1C GP GP P1 VDD sg13_lv_pmos w=80u l=1u ng=8 as=12.9p ad=12p ps=89.8u pd=18.7u
* power-down pull-up of GP
XMPU GP ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* I_X, 48 units, 604 uA into X: two reference units in LN, four in LP
XMPX PX GP VDD VDD sg13_lv_pmos w=480u l=2u ng=48 as=73.4p ad=72p ps=506u pd=114u
XMPXC X GP PX VDD sg13_lv_pmos w=960u l=1u ng=96 as=145.4p ad=144p ps=1002u pd=214.8u
* helper source, 2 units, 31 uA into Y (the units' and tail's base currents); plain device for the least V_DS: with the units'
* R_x, Y reaches 1.047 V at ff_hot_lowv in LN (1.14 V), 93 mV from VDD, so XMPY runs in triode
* there and the follower's V_SG falls (X 0.77 V); this, not the tail's headroom, bounds R_x
XMPY Y GP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=3.4p ad=3p ps=22.8u pd=10.6u
* VBN branch, 4 units, 50 uA
XMPV PV GP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=6.6p ad=6p ps=45.2u pd=13.4u
XMPVC VBN GP PV VDD sg13_lv_pmos w=80u l=1u ng=8 as=12.9p ad=12p ps=89.8u pd=18.7u

* BETA HELPER
* PMOS follower, gate X 0.54 V (LP 0.41), source Y 1.01 V (LP 0.90), 27 uA; body on Y in
* its own n-well keeps |V_GS| near V_T; W/L = 40 for gm about 0.5 mS near weak inversion
* bench bias_loop breaks the loop at this gate in its own copy of the netlist (Tian's method)
XMPF VSS X Y Y sg13_lv_pmos w=20u l=0.5u ng=2 as=3.4p ad=3p ps=22.8u pd=10.6u
* dominant pole of the loop, 10.8 pF: two plates since the four reference units doubled the
* units' gm at X (phase margin 71 to 78 deg in LP, tt, design note 64)
XCX1 X VSS cap_cmim w=60u l=60u
XCX2 X VSS cap_cmim w=60u l=60u
* and 2,500 um2 of PMOS gate, n-well on VSS, accumulated at X 0.41 to 0.77 V: drawn, the units'
* bypass plates load Y and cost the loop 17 degrees (design note 82); the MIM area is spent.
* Bench bias_loop leaves this gate on X when it breaks the loop.
XMCX VSS X VSS VSS sg13_lv_pmos w=500u l=5u ng=50 as=85p ad=85p ps=520u pd=520u

* REFERENCE UNITS
* Nx = 1, each equal to one of the tail's ten devices at equal current density; base fed
* through N R_f and emitter through N (R_E + R_x), so both drops match the tail's at every
* beta (DR-1)
* four units, so that each mode averages the draws of two (LN) or four (LP): the kit draws
* each instance's area with 10% sigma (design note 64)
* layout: the units beside the tail devices, same orientation, for thermal tracking
* unit 1, always on, 300 uA (LP 150 uA); B1 0.972 V, E1 145 mV (LP 0.876 V, 73 mV)
* dummy of the LP units' select switch
XPS1 Y1 VSS Y VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=11.4u pd=5.6u
* N R_f = 100 kohm, ten R_f units
XRB1A Y1 Y1A VSS rppd w=1u l=38.7u b=0
XRB1B Y1A Y1B VSS rppd w=1u l=38.7u b=0
XRB1C Y1B Y1C VSS rppd w=1u l=38.7u b=0
XRB1D Y1C Y1D VSS rppd w=1u l=38.7u b=0
XRB1E Y1D Y1E VSS rppd w=1u l=38.7u b=0
XRB1F Y1E Y1F VSS rppd w=1u l=38.7u b=0
XRB1G Y1F Y1G VSS rppd w=1u l=38.7u b=0
XRB1H Y1G Y1H VSS rppd w=1u l=38.7u b=0
XRB1I Y1H Y1I VSS rppd w=1u l=38.7u b=0
XRB1J Y1I B1 VSS rppd w=1u l=38.7u b=0
* bypass, 16.9 pF: keeps the string's and the unit's noise off Y at 1 MHz
XCB1A Y1 B1 cap_cmim w=75u l=75u
XCB1B Y1 B1 cap_cmim w=75u l=75u
XQR1 X B1 E1 VSS npn13G2 Nx=1
* N R_x, 334 ohm: the tail's R_x at a tenth of its width, same length (matched corner)
XRX1 E1 E1R VSS rppd w=2u l=2.3u b=0
* N R_E about 149 ohm at tt, 3% under 10 R_E: centres the tail current between the rppd
* corners, which the coil's plain R_E does not follow (design note 39)
* returns on VSSR, its own line to the emitter coil's return: 1.1 mV of shared VSS moves the
* LP tail by 1% (DR-31); VSSR touches no substrate tie, so LVS keeps it apart from VSS
XRE1 E1R VSSR VSS rppd w=10u l=5.45u b=0

* unit 2, LP only: XPS2 on, XMB2 off; LN holds B2 at VSS
XPS2 Y2 LNR Y VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=11.4u pd=5.6u
XRB2A Y2 Y2A VSS rppd w=1u l=38.7u b=0
XRB2B Y2A Y2B VSS rppd w=1u l=38.7u b=0
XRB2C Y2B Y2C VSS rppd w=1u l=38.7u b=0
XRB2D Y2C Y2D VSS rppd w=1u l=38.7u b=0
XRB2E Y2D Y2E VSS rppd w=1u l=38.7u b=0
XRB2F Y2E Y2F VSS rppd w=1u l=38.7u b=0
XRB2G Y2F Y2G VSS rppd w=1u l=38.7u b=0
XRB2H Y2G Y2H VSS rppd w=1u l=38.7u b=0
XRB2I Y2H Y2I VSS rppd w=1u l=38.7u b=0
XRB2J Y2I B2 VSS rppd w=1u l=38.7u b=0
XMB2 B2 LNR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCB2A Y2 B2 cap_cmim w=75u l=75u
XCB2B Y2 B2 cap_cmim w=75u l=75u
XQR2 X B2 E2 VSS npn13G2 Nx=1
XRX2 E2 E2R VSS rppd w=2u l=2.3u b=0
XRE2 E2R VSSR VSS rppd w=10u l=5.45u b=0

* unit 3, always on, as unit 1
XPS3 Y3 VSS Y VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=11.4u pd=5.6u
XRB3A Y3 Y3A VSS rppd w=1u l=38.7u b=0
XRB3B Y3A Y3B VSS rppd w=1u l=38.7u b=0
XRB3C Y3B Y3C VSS rppd w=1u l=38.7u b=0
XRB3D Y3C Y3D VSS rppd w=1u l=38.7u b=0
XRB3E Y3D Y3E VSS rppd w=1u l=38.7u b=0
XRB3F Y3E Y3F VSS rppd w=1u l=38.7u b=0
XRB3G Y3F Y3G VSS rppd w=1u l=38.7u b=0
XRB3H Y3G Y3H VSS rppd w=1u l=38.7u b=0
XRB3I Y3H Y3I VSS rppd w=1u l=38.7u b=0
XRB3J Y3I B3 VSS rppd w=1u l=38.7u b=0
XCB3A Y3 B3 cap_cmim w=75u l=75u
XCB3B Y3 B3 cap_cmim w=75u l=75u
XQR3 X B3 E3 VSS npn13G2 Nx=1
XRX3 E3 E3R VSS rppd w=2u l=2.3u b=0
XRE3 E3R VSSR VSS rppd w=10u l=5.45u b=0

* unit 4, LP only, as unit 2
XPS4 Y4 LNR Y VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=11.4u pd=5.6u
XRB4A Y4 Y4A VSS rppd w=1u l=38.7u b=0
XRB4B Y4A Y4B VSS rppd w=1u l=38.7u b=0
XRB4C Y4B Y4C VSS rppd w=1u l=38.7u b=0
XRB4D Y4C Y4D VSS rppd w=1u l=38.7u b=0
XRB4E Y4D Y4E VSS rppd w=1u l=38.7u b=0
XRB4F Y4E Y4F VSS rppd w=1u l=38.7u b=0
XRB4G Y4F Y4G VSS rppd w=1u l=38.7u b=0
XRB4H Y4G Y4H VSS rppd w=1u l=38.7u b=0
XRB4I Y4H Y4I VSS rppd w=1u l=38.7u b=0
XRB4J Y4I B4 VSS rppd w=1u l=38.7u b=0
XMB4 B4 LNR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCB4A Y4 B4 cap_cmim w=75u l=75u
XCB4B Y4 B4 cap_cmim w=75u l=75u
XQR4 X B4 E4 VSS npn13G2 Nx=1
XRX4 E4 E4R VSS rppd w=2u l=2.3u b=0
XRE4 E4R VSSR VSS rppd w=10u l=5.45u b=0

* VB FILTER
* R_f = 10 kohm, one unit of the N R_f strings; VB 0.973 V (LP 0.876)
XRF Y VB VSS rppd w=1u l=38.7u b=0
* C_f = 253 pF, 2.5 us with R_f at tt (3.0 us at wcs); sets the tail's 1 MHz noise (DR-2)
* 18 x 8.45 pF of MIM: the kit's deck allows 174,800 um2 of MIM a chip (MIM.gR); 30 plates
* put the macro at 238,200 um2, 18 at 172,400 (design note 80)
XCF01 VB VSS cap_cmim w=75u l=75u
XCF02 VB VSS cap_cmim w=75u l=75u
XCF03 VB VSS cap_cmim w=75u l=75u
XCF04 VB VSS cap_cmim w=75u l=75u
XCF05 VB VSS cap_cmim w=75u l=75u
XCF06 VB VSS cap_cmim w=75u l=75u
XCF07 VB VSS cap_cmim w=75u l=75u
XCF08 VB VSS cap_cmim w=75u l=75u
XCF09 VB VSS cap_cmim w=75u l=75u
XCF10 VB VSS cap_cmim w=75u l=75u
XCF11 VB VSS cap_cmim w=75u l=75u
XCF12 VB VSS cap_cmim w=75u l=75u
XCF13 VB VSS cap_cmim w=75u l=75u
XCF14 VB VSS cap_cmim w=75u l=75u
XCF15 VB VSS cap_cmim w=75u l=75u
XCF16 VB VSS cap_cmim w=75u l=75u
XCF17 VB VSS cap_cmim w=75u l=75u
XCF18 VB VSS cap_cmim w=75u l=75u
* and 101 pF of thick-oxide gate under the plates: 4.0 fF/um2 at VB 0.88 to 0.97 V (tt, +-5% at
* ss and ff), no gate current; the thin-oxide device leaks 8e-11 A/um2, 12 mV across R_f
XCFM VSS VB VSS VSS sg13_hv_nmos w=2520u l=10u ng=126 as=506p ad=506p ps=2750u pd=2750u

* VBN
* buffer's unit device as a diode, 50 uA, VBN 0.639 V
XMVBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* POWER-DOWN
* X, Y and VBN to VSS; VB follows Y through R_f
XMXD X ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMYD Y ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMVD VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends bias
