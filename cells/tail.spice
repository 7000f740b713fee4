* tail: resonantly degenerated npn13G2 tail with its enable clamp (drawn by layout/core.py)
.subckt tail CS E VB EN VDD VSS

* TAIL DEVICES
* ten npn13G2 Nx = 1 in parallel, each with its own area draw (design note 64): the kit draws
* every instance's area with 10% sigma whatever its Nx, so one Nx = 10 device weighed ten
* times more in the current's spread; 0.30 mA each in LN, V_BE 0.83 V at 3 mA (tt, op).
* Each equals one bias unit at equal current density, so the mirror ratio is 10 (DR-7: Nx >= 8
* in total). Self-heating on (kit default); substrate on VSS.
XQ0 CS VB EI VSS npn13G2 Nx=1
XQ1 CS VB EI VSS npn13G2 Nx=1
XQ2 CS VB EI VSS npn13G2 Nx=1
XQ3 CS VB EI VSS npn13G2 Nx=1
XQ4 CS VB EI VSS npn13G2 Nx=1
XQ5 CS VB EI VSS npn13G2 Nx=1
XQ6 CS VB EI VSS npn13G2 Nx=1
XQ7 CS VB EI VSS npn13G2 Nx=1
XQ8 CS VB EI VSS npn13G2 Nx=1
XQ9 CS VB EI VSS npn13G2 Nx=1

* DC EMITTER DEGENERATION
* R_x 33.4 ohm (tt), 100 mV at 3 mA: with R_E (15.3 ohm, the coil) the emitter drop is 146 mV
* in LN and 73 mV in LP, so an instance's 10% area draw reaches the current by
* V_T / (V_T + I (R_E + R_x)) = 0.15 (LN) and 0.26 (LP), from 0.36 and 0.53: expected sigma
* from the tail's and units' draws 2.1% (LN) and 3.2% (LP), from 5.3 and 6.8% (design note 41).
* R_x is bounded by the bias helper's source (Y) at ff_hot_lowv, not by the tail's headroom.
* Ten times the units' R_x part in width, same length: tracks its rppd corner.
XRX EI E VSS rppd w=20u l=2.3u b=0
* C_x 2 x 4.9 pF, 3.5 ohm at 4.7 GHz: shorts R_x at 2f0, so the emitter tank (the base-emitter
* MIM, C_pi and L_E) keeps its Q; R_x C_x corner 490 MHz, above the 1 MHz tail noise.
* Two plates (MIM.g: at most 5625 um2 a MIM); top plates on E, bottom plates on EI. The bottom
* plates put about 65 fF of Metal5 to substrate on the emitter tank (extraction).
XCXA E EI cap_cmim w=57u l=57u
XCXB E EI cap_cmim w=57u l=57u

* BASE-EMITTER MIM
* on the devices' emitters, inside R_x; 149 fF with C_pi, C_x's plate load and L_E (5 nH)
* resonates near 2f0: least tail noise at 4.76 GHz (LP) and 4.88 GHz (LN), tt, extraction of
* the drawn tail (bench tail_noise); +-10% MIM moves it about +-4%.
XCBE VB EI cap_cmim w=9.9u l=9.9u

* VB DECOUPLING
* 2.6 pF where the macro's VB strap lands: the strap's 94 pH with the base's capacitance set
* the tail oscillating, 4.2 mA in LN (design note 81); 1.9 pF already held it at tt
XCVB VB VSS cap_cmim w=50u l=34u

* ENABLE RESTORE
* EN from the 1.08-1.32 V domain; first trip point near VDD/2; ENR = EN at VDD levels
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMI1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI2N ENR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI2P ENR ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ENABLE CLAMP
* EN low: on in triode and carries the whole tail current, so the bias filter is settled when EN
* rises; VDD - CS 112 mV at 3 mA (tt), 136 mV (ss_cold). EN high: off, 29 fF on CS (tt, .ac)
* against the npn's own 26 fF; minimum length, 12 fingers of 5 um.
XMCL CS ENR VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12 as=11.2p ad=10.2p ps=14.5u pd=4.1u
.ends tail
