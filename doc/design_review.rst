Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, checked here by simulation where a
block exists (bench runs named in the project's review table, section R2).

Case 1: fast supply pushing
---------------------------
The tank's average voltage is VDD and the varactor gates are AC-coupled to it, while their
bias resistor (2 Mohm) returns them to VVAR only below about 10 kHz and the wells stay at
VTUNE. A supply step therefore reaches the gates at about 80% and moves the frequency by
about 0.8 Kvco per volt until the gates relax. The pushing bench now reads the frequency
shortly after a 1 ns supply step as well as after settling and judges the larger: 243 to
439 MHz/V at tt against 60 (settled: 7 to 17 MHz/V). Held; still open.

Case 2: phase noise at one Vtune only
-------------------------------------
The amplitude-to-frequency conversion of the varactor and Kvco both change along the C-V
curve, so a single point at 0.6 V can miss the worst. The phase-noise bench now measures
K_I and Kvco at five Vtune values from 0.2 to 1.0 V in each band and mode and prints the
worst total. Held for the plan; fixed in the bench.

Case 3: tank wiring lost after layout
-------------------------------------
Extracting each leaf alone for capacitance drops both the wire loads between leaves and the
resistance of the tank's current paths, which lowers the loaded Q. The layout is not built;
the rule that the assembled core be drawn and extracted with those wires, and that the tank
paths' resistance enter the top netlist, is written into the layout item of the pending
list. Held for the plan; not built yet.
