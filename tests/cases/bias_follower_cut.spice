* bias, extracted by Magic (cut down): the follower as two finger lines, the X pull-down, the C_f gate
.subckt bias IREF LN EN VB VBN VDD VSS VSSR
X5 VSS VB VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=0 ps=0 w=20u l=10u pre_layout=0
X2 px gp x VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X383 VSS x y
+ y sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X384 y x VSS y sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X391 x enb VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
C12 x VSS 1.2f
.ends
