* cml_div2: transistor-level CML divide-by-2, the buffer's real load (bench fixture, not product)
*
* Two CML D-latches in a loop (master tracks while INP is high, slave while INN is high, the slave's
* output fed back inverted), sg13_lv NMOS pairs, rppd loads, an NMOS tail each mirrored from a
* resistor-fed diode on VDDD. The inputs arrive AC coupled, so the fixture sets their common mode
* itself: a rppd divider makes VCM at about 0.73 VDDD (0.83 V at 1.14 V, 0.87 V at 1.2 V), fed to INP
* and INN through 20 kohm rppd each. VDDD is the fixture's own supply pin. OUTP/OUTN toggle at f(INP)/2.
* Hold pair as strong as the data pair: the ring then free-runs (a CML divider is most sensitive near
* its free-running frequency), and the wide data and hold pairs load the latch outputs so that the
* free-running point stays low enough to lock 2.1 GHz at ff_hot.
* Measured on the schematic by work/h2/div_dev.sp (signoff sim, each of the five corners; 50 ohm source,
* 12u x 12u cmim coupling): toggles at f_in/2 for 2.2 and 2.7 GHz inputs of 0.18, 0.30 and 1.45 Vppd at
* the pins; 0.50 to 1.08 Vppd at the output; 0.47 (ss_cold, idle) to 0.82 mA (ff_hot, 1.45 Vppd in) from VDDD.
* Junction areas follow the kit's finger formula (0.34 um outer, 0.38 um shared diffusions).

.subckt cml_div2 INP INN OUTP OUTN VDDD VSS

* ---- bias: 70 uA into the diode at tt (56 uA ss_cold, 85 uA ff_hot; work/h2/div_dev.sp, schematic)
XRB  VDDD NB VSS rppd w=0.5u l=16u b=0
XMB  NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- input common mode: 0.73 VDDD, above the clock pair's V_GS plus the tail's V_DS,sat at ss_cold
XRC1 VDDD VCM VSS rppd w=0.5u l=8u b=0
XRC2 VCM VSS VSS rppd w=0.5u l=22u b=0
XCCM VCM VSS cap_cmim w=20u l=20u
XRI1 VCM INP VSS rppd w=0.5u l=39u b=0
XRI2 VCM INN VSS rppd w=0.5u l=39u b=0

* ---- master latch: tracks D = the slave's inverted output while INP is high
XL1 INP INN OUTN OUTP QMP QMN NB VDDD VSS cml_latch
* ---- slave latch: tracks the master while INN is high; its outputs are the fixture's
XL2 INN INP QMP QMN OUTP OUTN NB VDDD VSS cml_latch_skew
.ends cml_div2

* cml_latch: CK high tracks D into Q, CK low holds Q in the cross-coupled pair; Q is in phase with D.
* Tail 4 diode units: 0.24 mA at tt (0.18 ss_cold, 0.31 ff_hot; work/h2/div_dev.sp, schematic); loads about
* 2.1 kohm (rppd 1u x 8u), so about 0.5 V swing a side.
.subckt cml_latch CK CKN D DN Q QN NB VDDD VSS
XMT  T  NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* clock pair: 8u steers most of the tail with 0.15 V differential peak
XMC1 ST CK  T VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMC2 SH CKN T VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* data pair and hold pair equal (see the fixture's header)
XMD1 QN D  ST VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XMD2 Q  DN ST VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XMH1 QN Q  SH VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XMH2 Q  QN SH VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XRL1 VDDD Q  VSS rppd w=1u l=8u b=0
XRL2 VDDD QN VSS rppd w=1u l=8u b=0
* wire load estimate: each output net
CWQ  Q  VSS 3f
CWQN QN VSS 3f
.ends cml_latch

* cml_latch_skew: CK high tracks D into Q, CK low holds Q in the cross-coupled pair; Q is in phase with D.
* Tail 4 diode units: 0.24 mA at tt (0.18 ss_cold, 0.31 ff_hot; work/h2/div_dev.sp, schematic); loads about
* 2.1 kohm (rppd 1u x 8u), so about 0.5 V swing a side.
* Skewed copy: Q's load 2.5% high, an offset of about 10 mV that breaks the symmetric metastable
* state which a noiseless transient would otherwise keep from its operating point.
.subckt cml_latch_skew CK CKN D DN Q QN NB VDDD VSS
XMT  T  NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* clock pair: 8u steers most of the tail with 0.15 V differential peak
XMC1 ST CK  T VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMC2 SH CKN T VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* data pair and hold pair equal (see the fixture's header)
XMD1 QN D  ST VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XMD2 Q  DN ST VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XMH1 QN Q  SH VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XMH2 Q  QN SH VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XRL1 VDDD Q  VSS rppd w=1u l=8.2u b=0
XRL2 VDDD QN VSS rppd w=1u l=8u b=0
* wire load estimate: each output net
CWQ  Q  VSS 3f
CWQN QN VSS 3f
.ends cml_latch_skew
