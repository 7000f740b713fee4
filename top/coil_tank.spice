* coil_tank: lumped model of the center-tapped tank coil (outside the drawn core).
* Differential inductance L_diff = 2 L_h (1 + k) = 2.5 nH (design review DR-3) with
* L_h = 0.8333 nH per half and coupling k = 0.5.
* Q = 12 at 2.44 GHz: R_total = 2 pi 2.44e9 2.5e-9 / 12 = 3.194 ohm, 1.597 ohm per half.
* The same series R holds at DC (a plain resistor; no skin effect, no temperature coefficient).
* Parallel tank resistance at 2.44 GHz: R_p = Q omega L_diff = 460 ohm differential.
.subckt coil_tank P N CT
L1 P a 0.8333n
R1 a CT 1.597
L2 CT b 0.8333n
R2 b N 1.597
K12 L1 L2 0.5
.ends coil_tank
