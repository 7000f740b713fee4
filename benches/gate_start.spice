* gate_start
* Charge-balanced start of the varactor gates (design review DR-6). Each gate's average is
* low-passed (0.5 ns) and a current of gsv times its error from the gate's bias level is fed
* back until tsv, then faded out over 1 ns (again from tsv2 for tsv2w, after a Vtune step).
* The gate then holds the charge that R_b reaches only after microseconds. The 0.5 ns low-pass
* lets part of the swing through, so the held tank runs up to 20 MHz above its free frequency:
* reads follow the release (design note 94).
* Gate nets carry the extracted core's names (xcore.xvar_gp0, the extraction's x1_n form);
* a --schematic run names them xcore.xvar.gp0, and these lines would drive dead nodes that
* ngspice makes silently: the benches' posts refuse such a run (meas/netnames.py).
.param gsv=2.4m tsv=9n tsv2=1 tsv2w=6n
VSWIN swin 0 PWL(0 1 {tsv} 1 {tsv+1n} 0 {tsv2} 0 {tsv2+0.1n} 1 {tsv2+tsv2w} 1
+ {tsv2+tsv2w+1n} 0)

* VTUNE
* 50 ohm beside RVT while the gates are held: the wells' rectified current at start-up would
* otherwise leave VTUNE settling through 1 kohm and 10 pF for 40 ns (1 MHz of drift, LN)
BVTS vt xh.vtune I={1/50}*(v(vt) - v(xh.vtune))*v(swin)

* SEGMENT 0 (VVAR)
ESP0 asp0 0 xh.xdut.xcore.xvar_gp0 0 1
RSP0 asp0 msp0 1k
CSP0 msp0 0 0.5p
BSP0 0 xh.xdut.xcore.xvar_gp0 I={gsv}*(v(xh.vvar) - v(msp0))*v(swin)
ESN0 asn0 0 xh.xdut.xcore.xvar_gn0 0 1
RSN0 asn0 msn0 1k
CSN0 msn0 0 0.5p
BSN0 0 xh.xdut.xcore.xvar_gn0 I={gsv}*(v(xh.vvar) - v(msn0))*v(swin)

* SEGMENT 1 (T1)
ESP1 asp1 0 xh.xdut.xcore.xvar_gp1 0 1
RSP1 asp1 msp1 1k
CSP1 msp1 0 0.5p
BSP1 0 xh.xdut.xcore.xvar_gp1 I={gsv}*(v(xh.xdut.xcore.xvar_t1) - v(msp1))*v(swin)
ESN1 asn1 0 xh.xdut.xcore.xvar_gn1 0 1
RSN1 asn1 msn1 1k
CSN1 msn1 0 0.5p
BSN1 0 xh.xdut.xcore.xvar_gn1 I={gsv}*(v(xh.xdut.xcore.xvar_t1) - v(msn1))*v(swin)

* SEGMENT 2 (T2)
ESP2 asp2 0 xh.xdut.xcore.xvar_gp2 0 1
RSP2 asp2 msp2 1k
CSP2 msp2 0 0.5p
BSP2 0 xh.xdut.xcore.xvar_gp2 I={gsv}*(v(xh.xdut.xcore.xvar_t2) - v(msp2))*v(swin)
ESN2 asn2 0 xh.xdut.xcore.xvar_gn2 0 1
RSN2 asn2 msn2 1k
CSN2 msn2 0 0.5p
BSN2 0 xh.xdut.xcore.xvar_gn2 I={gsv}*(v(xh.xdut.xcore.xvar_t2) - v(msn2))*v(swin)
