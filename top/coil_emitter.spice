* coil_emitter: lumped model of the tail's emitter inductor L_E (outside the drawn core).
* L_E = 5 nH: the largest value that keeps the DC drop I_tail*R_E within the 50 mV budget
* at 3 mA (46 mV); a larger L_E gives a larger resonant impedance R_p = Q*omega*L_E (1.53 kohm)
* and so more suppression of tail noise near 2f0, which the low-power mode (1.5 mA, less gm*R_p)
* needs; a smaller L_E would buy 20 to 25 mV of tail headroom at the cost of suppression.
* R_E = omega*L_E/Q with Q = 10 at 4.88 GHz: 2*pi*4.88e9*5e-9/10 = 15.33 ohm.
* R_E is a plain resistor, the same at DC and at 4.88 GHz, with no temperature coefficient and
* no corner (the specification makes the coils lumped models); it is noisy (4kT/R_E) like any R.
.subckt coil_emitter A B
LE A m 5n
RE m B 15.33
.ends coil_emitter
