# Design notes: failures met, their causes and fixes

Each entry names the run that showed it (schematic unless said otherwise). Newest last.

## Core, tank and bank (first cut)

1. **The pair cannot meet V_GS <= 0.55 V at ss_cold.** Budget of architecture section 2:
   V_GS at 1.5 mA per device, body effect included, <= 0.55 V at ss_cold. DC sweeps of
   sg13_lv_nmos (L = 0.13 um, V_SB = 0.6 V, -40 C, mos_ss; work-folder runs) gave 0.73 V at
   W = 40 um, 0.65 V at 200 um and 0.62 V at 300 um: the threshold with body effect at -40 C is
   near 0.58 V, so width stops helping. Cause: the budget assumed a lower cold threshold.
   Fix: W = 200 um (40 x 5 um); the budget is moved to 0.65 V and the locked headroom row
   (bench headroom) judges what it costs.
2. **First varactor bias missed half the tuning range.** With VVAR = 0.3 V, Vtune 0.2 and 0.4 V
   gave the same frequency (core-only transients at tt, 2.776 GHz both): the PMOS step lies
   between V_GW = -0.5 and -0.2 V, so the low end of Vtune sat in depletion. Fix: VVAR = 0.1 V,
   which puts Vtune 0.2-1.0 V on V_GW = -0.1 to -0.9 V.
3. **Band 00 swing lower than the DR-3 estimate.** Core-only LP transients at tt: 0.31 V
   differential peak at 2.17 GHz against about 0.38 V budgeted. Cause: the coil model keeps its
   series R constant, so its Q (12 at 2.44 GHz) and R_p fall as f^2 below 2.44 GHz; doubling the
   bank switches gained only 5%, so the switches were not the loss. Fix: none needed for the
   main row (band 01 at Vtune 0.6 V is where it is judged); the buffer chain was sized with it
   (the DR-3 chain budget of 500 mVppd at the divider).
4. **Top of the LN tuning range 3% below LP.** Bench tuning at tt: band 11 at Vtune 0.2 V gave
   2.678 GHz in LN and 2.762 GHz in LP: the larger LN swing averages the varactor over more of
   its C-V curve. Fix: fixed tank MIM reduced from 0.73 to 0.65 pF so the LN top keeps margin
   for the corners' frequency shift.

## Benches and tools

5. **`ln` cannot name a parameter.** ngspice read `{ln*vdig}` as the natural-log function and
   stopped ("Cannot compute substitute"). Fix: the mode parameter is `lnp`.
6. **File names with `$var` lost their variable.** ngspice takes `.` and `-` into a variable's
   name (`$vtv.txt`), and `if $mode eq ln` compared nothing. Fix: `{$var}` in file names and
   numeric loop variables.
7. **`.noise` output vanished.** With a `save` list in force, `onoise_spectrum` was not kept,
   and after `noise` the current plot is the integrated one. Fix: `onoise_spectrum` in the save
   list and `setplot previous` before `wrdata`.
8. **Whole-circuit transients are slow.** 45 s for 70 ns at 4 ps maximum step with gear, 10 times
   the core alone (the bias block's devices took about 30%). Fix: trapezoidal integration with
   an 8 ps maximum step: frequency error -0.075% against 1 ps (core-only runs), the same as gear
   at 4 ps, at half the time; about 17 s a 40 ns transient.

## Buffer and divider fixture

9. **Divider held at its symmetric metastable point.** A noiseless transient from a symmetric
   operating point kept Q = QN in both latches. Cause: perfect symmetry; ngspice's devices are
   silent in transient. Fix: the slave latch's Q load is 2.5% longer (`cml_latch_skew`).
10. **First-cut divider needed about 1 Vppd.** Latch gain too low (gm R about 0.8) so the ring did
    not free-run. Fix: loads about 2.1 kohm and the hold pair equal to the data pair.
11. **No lock at ff_hot for small inputs.** The free-running output (about 2.1 GHz) lay too far
    above f_in/2. Fix: data and hold pairs widened to 16 um, which lowers it; it then locks from
    2.1 to 2.9 GHz at every corner.
12. **A 10 um follower starved the sinks at ss_cold.** Its source sat at 0.33 V (V_GS 0.81 V with
    body effect). Fix: 40 um follower, 0.47 V at ss_cold.

## Measurement code

13. **Swing read low** by up to 0.25% at 30 samples a cycle: the parabola refinement's sign test
    was inverted. Fixed; a test catches it.
14. **Settling read short** on a record ending near its 90% time (15.6 ns for 23 ns). Fix: a trend
    check refuses a record that has not settled.
15. **Settling refused a valid run** whose first row ngspice writes at 5e-14 s with `uic`. Fixed.

## Tail and bias

16. **Base current taken from the reference.** A plain mirror loses N/beta of its current; beta
    of npn13G2 runs from 270 (ff_hot_lowv) to 2700 (ss_cold_highv) at the operating points, so
    the tail current moved by 0.4 to 4%. Fix: a PMOS source-follower beta helper drives the base
    node; its loop's phase margin is 77 to 85 degrees (scratch .ac runs, five corners).
17. **Mirror copy error with V_DS**, about 2% per 0.1 V with plain long-channel MOS mirrors
    (292-312 uA for 300 uA). Fix: self-cascode mirrors, 298-305 uA.
18. **Reference base-resistor noise reached the tail**: 143 pA/rtHz at 1 MHz through the helper
    loop. Fix: each unit's base resistor bypassed with 2 x 8.45 pF; 53 pA/rtHz at tt.
19. **An enable pass switch in the mirror's gate** added 49 pA/rtHz at ss_cold. Fix: the switch
    moved to the drain, above the self-cascode.
20. **Emitter wire load detuned the resonance** by about 150 MHz (LP suppression 15.1 dB). Fix:
    base-emitter MIM cut from 260 to 233 fF.
21. **Silent transient-op fallback** with two bias copies at ss_cold in LP gave wrong currents.
    Fix: rshunt = 1e12 and a narrower search range for the plain tail's reference.

## Whole circuit

22. **A large differential start kicked the varactor gates.** `.ic` of +-0.1 V on the tank forced a
    0.2 V drop across the 3.2 ohm coil at the operating point (62 mA), and the AC-coupled gates kept
    the charge of that forced state: the average of each gate sat 5 to 6 mV off VVAR, in opposite
    directions. The pushing bench's DC run, whose `.ic` named the unstepped supply, showed the fast
    pushing instead of the DC one. Fix: a +-5 mV start about the run's own supply level; the
    tuning bench now prints the worse gate's offset, not their mean.
23. **Fast supply pushing is 0.8 Kvco** (second review of the plan, case 1). Bench pushing at tt:
    243 to 439 MHz/V for a 30 mV step read 12 to 22 ns after it, 7 to 17 MHz/V when settled. Cause:
    the tank's average voltage is VDD, Cc passes a supply step to the varactor gates, which R_b
    (2 Mohm, corner about 10 kHz) returns to VVAR only slowly, while the wells stay at VTUNE. Not
    fixed: R_b small enough to hold the gates up to 50 MHz would be about 100 ohm and load the
    tank; a well that follows VDD through a capacitor matches the gate only above the loop
    filter's corner and leaves pushing of 0.8 Kvco from about 10 kHz to a few MHz. The remedy is
    an architecture change (tuning referred to the tank's supply, or a regulated tank supply);
    the row stays pending.
24. **Kvco above its 450 MHz/V budget in low-power mode.** Bench phase_noise at tt: the steepest
    slope is 650 to 837 MHz/V near Vtune 0.4-0.6 V in LP (312 to 379 MHz/V at the LN worst
    point); the smaller LP swing samples less of the PMOS varactor's steep C-V step. The LP phase
    noise still meets its row (-114.4 dBc/Hz at tt, -111.0 at ff_hot, estimate); the fast supply
    pushing scales with it (note 23). Not fixed in this first cut; a spread gate bias (varactor
    segments at staggered VVAR) would flatten it.
25. **Upconverted low-frequency tail noise sets the LN phase noise.** Bench phase_noise: K_I is
    -39 to -69 GHz/A at Vtune 0.2 V in LN (tt), the worst Vtune in every band (second review,
    case 2), which with the tail's 53 pA/rtHz at 1 MHz gives -111.7 dBc/Hz alone; the row holds
    by 0.6 dB at ss_cold_highv (-110.6, estimate). The budget of -125 dBc/Hz for this term
    (DR-2) is missed by about 13 dB; more C_f or a lower K_I is the next step.
26. **Varactor gates sit up to 12 mV from VVAR after the swing builds.** Bench tuning at tt prints
    the worse gate's average offset (11.7 mV LN, 10.4 mV LP) and the drift it leaves (up to
    7.8 MHz/us): about 0.15% of f0 at Kvco 300 MHz/V, within the coverage margins. Without the
    DR-6 first pass the figures carry it (pending list).

## Drawn core and tail (layout/core.py)

27. **Source and drain straps shorted CS to VDD in the tail.** LVS on the first drawing: every
    clamp finger on one net. Cause: the script took the PCell's Metal1 strips in the order the
    polygons sort in, which is not left to right, so every other strip was not every other
    terminal. Fix: strips sorted by their centre x.
28. **VDD and VSS shorted in the bank.** The extraction refused core (ports shorted). Cause: the
    wire from the second restore inverter to R_d ran down on Metal2 across the inverters' Metal2
    rails. Fix: that wire on Metal3.
29. **Ties joined to VSS only through the substrate.** LVS refused the tail's restore inverters and
    the bank's R_e (a device that reaches its net only through the well or substrate). Fix: Metal2
    straps from those ties to the VSS rail.
30. **Cc drawn as the architecture says, netlisted the other way.** LVS of core: the varactor
    schematic had the top plate on the tank node (`XCcp OUTP GP`), the drawing has the gate on the
    top plate (architecture 2a). Fix: the two Cc terminals swapped in cells/varactor.spice, no size
    change; the circuit designer is asked to keep that order.
31. **A failed PCell did not fail the build.** KLayout run with `-zz -r` exits 0 after `sys.exit`;
    the guard on a PCell that comes back None raises instead (exit 1).
32. **The emitter's first via stack was 3 ohm.** Nine cuts a level from the emitter's Metal2 to
    the MIM's Metal5 is 3 ohm in series with R_E (15.3 ohm). Fix: a 3 x 2.2 um stack, 35 cuts a
    level, 0.8 ohm; the collector got ten stacks in place of six (1.3 ohm with the core's straps).
33. **One missing tie row does not break LU.b.** With the pair's tie row left out, the pair's
    farthest N+ is still 18.1 um from the bank switches' ties (layout_rules on a scratch build),
    so the planted layout fault (tests/faults/pair_tie_dropped.patch) leaves out both; it reads
    104.5 um.
34. **The first tank bus cost 18% of the swing.** Bench osc at tt on the schematic core (one
    varactor segment a side), with the generated wiring include against the same include shorted:
    swing at the divider LP 477 against 584 mVppd, LN 986 against 1155. Cause: 6 um lines of
    TopMetal1 alone put 0.32 and 0.39 ohm in series with each side's tank capacitance (about
    3.7 pF, 18 ohm at 2.35 GHz), a parallel loss of about 1 kohm a side against the coil's 460 ohm
    differential. Fix: 8 um lines of TopMetal1 under TopMetal2 (TopVia2 every 12 um) and a 10 um
    Metal5 strap to the fixed MIM: 0.11 and 0.14 ohm a side.
35. **The varactor changed under the drawing.** The first core was drawn from the one-segment
    varactor; the circuit's netlist of that time (three segments a side, R_i and R_b per gate, a
    four-resistor tap ladder, all rppd bulk on VDD) came in the coordination notes after it. The
    script now draws the varactor from its list of segments and the ladder's node list; the new
    netlist passed DRC and LVS on the first build. Its 16 rppd bodies lie over three VDD wells.
36. **The extracted core runs 4% low in frequency.** Bench osc, band 01, Vtune 0.6 V, tt: f0 LN/LP
    2.372/2.387 GHz with core extracted against 2.467/2.494 on its schematic with the same wiring
    include. Cause: about 155 to 170 fF of wiring on each tank node (the Cc bottom plates on Metal5
    over the substrate, the bus, the pair's cross lines; OUTP to CS 29 fF) and 26 to 45 fF on each
    varactor gate. Not fixed in the layout: the band plan's fixed capacitance (Cf) is where it goes
    back; reported to the circuit designer with the extracted figures.

## Bias loop and short benches

37. **The enable transient stopped at the HBTs' turn-on.** Bench bias_loop, en_bias rising
    from power-down: with gear order 2, ngspice stopped on "timestep too small" in the
    reference unit (LP at tt, 3.9 us after the edge) or in the tail (ff_hot, ff_hot_lowv),
    and hung for 11 min at ss_cold_highv; a tighter chgtol, gmin or a 20 ns step each mended
    one corner and broke another, and trapezoidal integration ran 11 min without ending.
    Cause: self-heating HBTs leaving zero current. Fix: backward Euler (gear, maxord = 1)
    with a 20 ns step, 14 to 17 s a corner; the settling read 0.4% longer than gear order 2
    where both ran (tt, ss_cold).
38. **The helper's loop gain is negative below about 30 kHz at three corners.** Bench
    bias_loop: LN at ff_hot and ss_cold_highv, LP at ss_cold_highv read -180 degrees with
    57 to 68 dB at 10 Hz; LN at tt peaks 15 dB near 50 kHz with the phase at -131 degrees.
    Cause: the reference units' self-heating gives them a negative output conductance below
    their thermal corner, which cancels part (tt) or all of the mirror's at X: an open-loop
    right-half-plane pole that the closed loop holds. With self-heating off in the two units
    (a trial at tt) the DC gain falls to 52 and 57 dB, the peak goes, and the margin moves
    by 0.1 degree. Fix: none to the circuit; the post script reads the phase from -180
    degrees where the low end starts there and prints it (dc_phase), and the enable
    transient, which settles without overshoot at every corner, shows the closed loop is
    stable there.
39. **Tail current 5.3% high at a crossing.** `make crossings` (osc, schematic): 3.160 mA in LN
    and 1.576 mA in LP at tt_cold_wcs, against 3.15 and 1.575. Cause: the units' emitter rppd
    (N R_E) follows the rppd corner (sheet +-10%) and the coil's R_E does not; on top of a
    nominal already 2% high at tt (the tail runs hotter and at a higher V_CE than the unit),
    wcs rppd and -40 C (smaller V_T, so the emitter drop weighs more) added 3.3%. Fix: the
    units' emitter rppd 3% shorter (l = 5.45 um for 5.62), which centres the spread: 2.870 to
    3.123 mA in LN and 1.455 to 1.560 mA in LP over the five corners and eight crossings
    (osc, schematic).
40. **Tail current misses 5% over mismatch.** Bench osc at tt, 8 samples, after note 39:
    2.790 to 3.234 mA in LN (sigma 5.3%), 1.365 to 1.652 mA in LP (sigma 6.8%). Cause: the
    kit's HBT mismatch draws each npn13G2 instance's area with sigma 10% whatever its Nx, so
    the tail (one Nx = 10 device) and each reference unit carry a full draw; the degeneration
    V_T / (V_T + I R_E + I_B R_f), about 0.3 in LN and 0.45 in LP, leaves about 4 and 5.5%
    sigma. A trial on operating points (24 seeds at tt, LN / LP sigma) splits it: all
    mismatch 4.6 / 5.1%; the tail's draw alone 2.6 / 3.6%; the units' alone 3.2 / 3.5%; no
    HBT mismatch (MOS mirrors and rppd) 0.4 / 0.4%; the tail as ten Nx = 1 devices, each
    with its own draw, 3.8 / 3.9%, the units then dominating. Not fixed: meeting 5% over
    samples needs both the split tail (tail cell and layout) and about five reference
    units at equal density (1.2 mA more in LN), or more emitter degeneration; the rows
    stand in the pending list.

## Supply-referenced tuning and the segmented varactor (second circuit)

Core-only runs below are uncommitted scratch transients of the coil, pair, varactor and bank with an
ideal tail current source and 30 fF of buffer load a side (tt, band 01); they only rank
variants. Figures that the rows judge come from the benches named.

41. **The bias resistor's body loaded the tank.** The kit's rppd model puts each end's body
    capacitance behind its 70 ohm end resistance (rz = 35 um ohm / w), a Q of about 5 at
    2.4 GHz. On a 2 Mohm R_b at the gate this took about 15% of R_p (core-only, LP: 0.418 V
    differential peak against 0.492 V), and a 3 Mohm R_b on each of three segments took
    40%. Fix: a 100 kohm rppd between the gate and R_b, behind which the long body's
    capacitance is out of the tank's reach; the gate node also loses that capacitance, so
    the tuning range grows.
42. **Staggered gates flatten Kvco but not the low-noise current pushing.** Three segments a
    side with gates at VVAR, +0.3 and +0.6 V brought Kvco,peak from 811 to 331 MHz/V (LP)
    and from 476 to 292 MHz/V (LN) in core-only runs, but K_I at Vtune 0.2 V in LN only from
    -56 to -42 GHz/A. With the varactor parked flat at Cmax, K_I is still +15 GHz/A in LP and
    -15 to -31 GHz/A in LN (band 00 to 11), growing with the pair's width (-15, -20, -25 GHz/A
    at 120, 200, 300 um): in LN the pair runs into triode at the swing's peaks, and its
    capacitance follows the current. The varactor adds about -23 GHz/A at Vtune 0.2 V in LN,
    where every segment sits at or above its inversion knee. A segment whose knee lies below
    Vtune 0.2 V would cancel it but needs a gate level below ground. Not fixed; the K_I
    budget (20 GHz/A) stays pending.
43. **Gate offsets read with a part-cycle error.** The mean of a gate's +-0.4 V swing over a
    fixed 8 ns window carries up to A / (pi N), 6 mV with opposite signs on the two sides.
    Fix: gate means over whole cycles of the tank voltage (meas/wave.py, whole_cycles);
    with the charge-balanced start they are below 0.7 mV at every corner run.
44. **A first pass per point would double the transients.** DR-6 planned .ic values found by
    a first pass. We hold each gate's cycle average at its bias level with a bench-side
    servo (benches/gate_start.spice: a 0.5 ns low-pass of the gate and a fed-back current
    of 2.4 mS times its error) until 10 ns, then fade it out. The fed-back current is near
    DC, so the tank runs at its full amplitude while the gates settle, and one transient
    serves each point.
45. **The frequency crept for 40 ns after the start.** Bench pushing at tt, LN band 11:
    1 MHz over 12 to 45 ns. Cause: the wells' rectified current at start-up pulls VTUNE,
    which recovers through 1 kohm and 10 pF. On one 30 mV supply step that read as
    20 MHz/V, and on K_I as about 11 GHz/A. Fix: 50 ohm beside RVT while the gates are held
    (benches/gate_start.spice), and the fast pushing taken from the step and the step back
    together, in which a drift common to both runs cancels.
46. **Supply pushing after the change.** Bench pushing, worst over modes, bands and Vtune
    0.2 and 0.6 V: 24.8 to 29.4 MHz/V over the five corners (fast read), against 117 to
    762 MHz/V with VTUNE and VVAR on ground; the same bench with both held to ground reads
    183 to 373 MHz/V. The worst is band 11 in LN everywhere and stays above the 23 MHz/V
    budget at 50 MHz: the LN swing is voltage-limited and follows VDD, and the pair's
    AM-to-FM (note 42) turns it into frequency. Pending.
47. **LN bands 00 and 01 under 7.5% of range.** Bench tuning at tt: 6.9% and 7.3% in LN
    (8.0% and 8.3% in LP). Three staggered segments spend part of each step outside 0.2 to
    1.0 V, and the larger LN swing smears the C-V curve further (note 4). Coverage holds
    with >= 20 MHz at both edges and in every overlap at the extreme corners, which is what
    the 7.5% budget was for; not changed.
48. **CI's three Vtune points against the full sweep.** `make pn-sweep` at ss_cold_highv
    (Vtune 0.2 to 1.0 V in 0.1 V steps, 72 transients, doc/records): the worst estimate per
    band lies within 0.7 dB of CI's (the worst points fall at 0.3 to 0.5 V in LN) and the
    Kvco peak within 11%; the largest Kvco is 433 MHz/V (LP band 11) in both. At tt the
    estimates agree within 0.8 dB, and the sweep finds Kvco up to 404 MHz/V in LP band 11
    where CI's points read 356 (12%, near 0.4 V): CI's three points read the peak low by up
    to an eighth, which the 450 MHz/V row leaves room for.

## Tail current over mismatch

49. **Attempt 1 on the mismatch rows: emitter degeneration at DC only.** Note 40's cause is the
    weight V_T / (V_T + I R_E) on each npn13G2 instance's 10% area draw. We put an rppd R_x of
    33.4 ohm (w 20 um, l 2.3 um) between the tail's emitter (EI) and port E, bypassed by C_x,
    two 57 um cmim in parallel (9.7 pF, 3.5 ohm at 4.7 GHz), and added N R_x (w 2 um, same l)
    to each reference unit's emitter, so the drops still match (DR-1) and the units' rppd
    tracks R_x's corner. The emitter drop goes from 46 to 146 mV in LN and 23 to 73 mV in LP;
    the weight from 0.36 to 0.15 (LN) and 0.53 to 0.26 (LP), which predicts a sigma of 2.1%
    and 3.2% from the HBT draws alone. Results, tt unless named:

    | Check | Before (note 40, locked rows) | Attempt 1 | Run |
    |---|---|---|---|
    | I_tail LN, 8 samples | 2.790-3.234 mA, sigma 5.3% | 2.909-3.080 mA, sigma 2.0% | osc, core and tail extracted |
    | I_tail LP, 8 samples | 1.365-1.652 mA, sigma 6.8% | 1.429-1.558 mA, sigma 2.7% | osc, core and tail extracted |
    | same, schematic draw | | LN 2.882-3.145 (3.0%), LP 1.433-1.591 (3.5%, 1 of 8 out) | osc, schematic |
    | I_tail LN / LP, five corners | 2.870-3.123 / 1.455-1.560 (with crossings) | 2.895-3.014 / 1.459-1.524 | osc, extracted |
    | Swing at the divider, least | | 547 mVppd (ff_hot_lowv, LP) | osc, extracted |
    | Suppression, 4.70-5.06 GHz | LN 21.2, LP 17.6 dB (schematic) | tt 17.3-20.9, ss_cold 18.9-22.2, ff_hot 15.8-19.5 dB | tail_noise, tail extracted |
    | Tail noise at 1 MHz, LN / LP | | tt 30.3 / 22.6, ss_cold 25.2 / 19.5, ff_hot 35.7 / 25.9 pA/rtHz | tail_noise, tail extracted |
    | Headroom margin, ss_cold | 414 mV (extraction) | 364.7 mV LN, 453.8 LP (the row's figure; see below) | headroom, extracted |
    | Start-up t90, ss_cold LP, 8 samples | | 6.95 ns, 6.81-7.09 over samples | startup, extracted |
    | Beta-helper phase margin | | 82.2-97.1 deg; settling 13.7-20.9 us | bias_loop, five corners |

    The two mismatch rows are met on the extracted run that sign-off judges, but the draws
    differ from the schematic's (the extraction orders the devices differently) and there one
    LP sample of eight read 1.591 mA: at 2.7 to 3.5% sigma about one sample in eight falls
    outside +-5% in LP, so the LP margin is thin. Two side effects were fixed on the way:
    - C_x's bottom plates (6,770 um2 of Metal5) put about 65 fF to the substrate on the
      emitter tank, which moved the least tail noise from 4.98 to 4.34 GHz (LN, tt, tail
      extracted) and left 15.7 dB of least suppression at tt. Fix: the base-emitter MIM cut from 233 to
      149 fF (12.4 to 9.9 um): 4.94 GHz LN, 4.84 GHz LP.
    - One 80 um plate broke MIM.g (at most 5625 um2 a MIM); two 57 um plates. A TopMetal1
      notch (TM1.b) beside the smaller base-emitter MIM; the VB strap now covers the plate's
      edge.
    C_x now sets the tail's size: 13,857 um2 (tail drc run), about 146 x 95 um.
    What bounds R_x is the beta helper, not the tail: the units' base node Y sits at
    V_BE + N I_unit (R_E + R_x) + I_B N R_f, 1.047 V in LN at ff_hot_lowv (op, schematic), 93 mV
    under the 1.14 V rail, so the helper's source XMPY is in triode there and the follower's
    gate X rises to 0.77 V; a larger R_x leaves no room. The headroom bench reads V_CE from CS
    to port E, which now includes R_x's drop (about 108 mV at ss_cold in LN, 36 ohm at wcs and
    -40 C), and its knee replica sits at the operating base voltage with only the coil in its
    emitter, so it runs above 3 mA and reads a larger knee (140 mV). Run with R_x added to the
    replica and V_CE read to EI (one ss_cold run outside the committed benches), the margin is
    324 mV in LN (V_CE 397 mV, knee 73 mV) and 432 mV in LP; benches/headroom.sp now does so
    (322 mV LN, 427 mV LP at ss_cold, core and tail extracted). The plain tail of bench
    tail_noise needs a 26.3 uA reference at ss_cold_highv in LN, below its search's 30 uA
    floor, so that run was voided; the floor is now 10 uA (18.6 dB LN, 22.2 dB LP there,
    tail extracted). At ff_hot_lowv in LN the helper loop keeps 24 dB of DC gain (50 dB at
    tt), the cost of XMPY in triode; the tail current there is 3.014 mA.

64. **Attempt 2 on the mismatch rows: ten tail devices, four reference units.** With the core's
    parallel fingers merged (`make pex`) the mismatch stream changed and bench osc at tt read
    2.847 to 3.037 mA in LN over the 8 samples (one under 2.85, sigma 2.4%) and 1.430 to 1.526 mA
    in LP (sigma 2.0%), core and tail extracted. Cause: note 40's, thinned by note 49's R_x but
    not removed; each npn13G2 instance carries a 10% area draw whatever its Nx. An operating-point
    trial (bias and tail schematics, CS held at 0.9 V, 40 seeds at tt, mismatch switched per
    source) split the sigma, LN / LP:

    | Sources | One Nx = 10 tail, 1 / 2 units | Ten Nx = 1, 1 / 2 units | Ten Nx = 1, 2 / 4 units |
    |---|---|---|---|
    | All mismatch | 2.40 / 2.80% | 1.83 / 2.12% | 1.47 / 1.71% |
    | Tail draws alone | 1.67 / 2.46% | 0.57 / 0.84% | 0.57 / 0.84% |
    | Units' draws alone | 1.70 / 1.99% | | 1.17 / 1.20% |
    | MOS mirrors and rppd | 0.48 / 0.40% | | 0.40 / 0.37% |

    Fix: the tail as ten npn13G2 Nx = 1 in parallel sharing EI, R_x, C_x and the base-emitter
    MIM (a row at 6.7 um pitch in layout/core.py, emitters joined on Metal2 and a Metal5 bar,
    collectors on a Metal3 bar), and four reference units at equal density, two always on and
    two for LP only, so that LN averages two draws and LP four. I_X doubles to 604 uA (48
    units): 0.30 mA more supply current in each mode, inside the 5.1 / 3.6 mA budget of
    architecture section 3 (table). The units' doubled gm at X cut the helper loop's phase
    margin at tt from 83.0 to 71.3 degrees in LP (88.5 to 82.7 in LN); a second 60 um plate at X
    (10.8 pF) gives 77.7 (LP) and 87.0 (LN) with the same settling. The emitter tank gained a
    little junction capacitance, and the least tail noise moved about 1.5% down, nearer 2f0: no
    MIM change was needed. Results, core and tail extracted, bias schematic ("before" from runs
    of the design before this change, or from the notes named):

    | Check | Before | Now | Run |
    |---|---|---|---|
    | I_tail LN, 8 samples | 2.847-3.037 mA, 1 out, sigma 2.4% | 2.934-3.084 mA, sigma 1.8% | osc, tt |
    | I_tail LP, 8 samples | 1.430-1.526 mA, sigma 2.0% | 1.469-1.540 mA, sigma 1.9% | osc, tt |
    | I_tail LN / LP, nominal | 2.976 / 1.497 mA | 2.976 / 1.496 mA | osc, tt |
    | I_tail LN / LP, five corners | 2.895-3.014 / 1.459-1.524 mA (note 49) | 2.894-3.014 / 1.458-1.524 mA | osc |
    | Swing at the divider, least | 547 mVppd (note 49) | 537 mVppd (ff_hot_lowv, LP) | osc, five corners |
    | Least tail noise, LN / LP | 4.96 / 4.86 GHz (tt, note 57) | tt 4.88 / 4.76, ss_cold 4.72 / 4.64, ff_hot 5.04 / 4.88 GHz | tail_noise |
    | Suppression, 4.70-5.06 GHz | 17.1 dB (tt, note 57) | tt 17.1, ss_cold 18.6, ff_hot 15.7 dB | tail_noise |
    | Tail noise at 1 MHz, LN / LP | 30.3 / 22.6 pA/rtHz (tt, note 49) | tt 29.6 / 22.1, ss_cold 24.8 / 19.2, ff_hot 34.4 / 25.2 | tail_noise |
    | Headroom margin, LN / LP | 322 / 427 mV (note 49) | 339 / 443 mV | headroom, ss_cold |
    | Start-up t90, LP, 8 samples | 6.95 ns (note 49) | 6.93 ns, 6.79-7.08 over samples | startup, ss_cold |
    | Helper phase margin, LN / LP | 88.5 / 83.0 deg | 87.0 / 77.7 deg; settling 16.6 / 17.3 us | bias_loop, tt |
    | Helper phase margin | 82.2-97.1 deg (note 49) | 76.3-100.4 deg, LP the lower; settling 13.7-21.0 us | bias_loop, five corners |
    | Helper DC gain, LN | 24 dB (note 49) | 21.7 dB | bias_loop, ff_hot_lowv |
    | Bias block's supply current | 0.53 mA | 0.83 mA, each mode | operating point, tt, schematic |
    | Supply current LN / LP, 8 samples | 4.35-4.59 / 2.95-3.07 mA | 4.75-4.91 / 3.29-3.38 mA | current, tt |

    The 8-sample figures move with every change to the netlist's order (adding the second plate
    at X alone moved LN from 2.900-3.045 to 2.934-3.084 mA); the trial's sigma is the measure.
    At the trial's 1.5 / 1.7% and the nominal 0.8% low in LN, an 8-sample run misses with about
    2% (LN) and 3% (LP) odds, against about 33% and 46% at the old 2.4 / 2.8%. The five corners'
    nominal spans 2.894 to 3.014 mA in LN, centred 1.5% low, and ss_cold_highv's 8 samples (not
    a row there) read 2.852 to 2.997 mA in LN and 1.431 to 1.500 mA in LP. We left note 39's N
    R_E alone: the crossings (the Crossings record, run before note 49) reach 3.123 mA in LN and
    1.560 mA in LP at tt_cold_wcs, so a 1% lift would cross 3.15 there; they were not rerun. The
    fault `tail_cbe_dropped` was renewed for the new drawing: with it, bench tail_noise at tt
    reads the least tail noise at 6.5 GHz (the sweep's end) in both modes and row
    tail_resonance_ln misses. Bench headroom's knee replica is now ten Nx = 1 devices, and it
    reads the operating temperature at x20, the extraction's name of one tail device.

## Extracted core in every bench

50. **The extracted core missed the top coverage edge.** Bench tuning at ff_hot_lowv, core
    and tail extracted, with the second circuit's bank: highest frequency 2.461 GHz (LN) against 2.53, where
    the schematic gave 2.601. Cause: 155 to 170 fF of wiring on each tank node (note 36), 5.4%
    of frequency at the top band. Fix: the fixed MIM from 0.72 to 0.56 pF (19.3 um square):
    2.593 GHz at ff_hot_lowv and 2.280 GHz lowest at ss_cold_highv, both extracted, overlap at
    least 50 MHz.
51. **The gate servo drove a node that the extraction had renamed.** Bench tuning at ff_hot_lowv
    with core extracted read a gate offset of 8.8 mV against 0.4 on the schematic. Cause: the
    extraction names core's inner nets in the x1_n form (xcore.xvar_gp0), so the deck's
    xcore.xvar.gp0 was a new node that held only the servo and the probe, and the figure came
    from it. Fix: benches/gate_start.spice and the tuning deck use the extracted names (0.34 mV
    at ff_hot_lowv); a --schematic run of those benches would drive an unconnected node, which
    the gate_offset row then shows as a large offset.

## Verilog-A model

52. **The varactor resistors off their VDD n-well do not move the fast pushing.** We planted
    the slip of design review DR-13 as the model's circuit fault: layout/core.py without the
    VDD n-well under each side's R_i and R_b, so the extraction puts the bulk of 12 varactor
    rppd on VSS (layout/check_rb_bulk.py sees all 12). Bench spur's transistor run, LN band 11
    at tt, read a fast pushing of 22.9 MHz/V at Vtune 0.2 V (22.0 clean) and 16.9 MHz/V at
    0.6 V (23.5 clean), far from the 60 MHz/V row. Cause: the body capacitance hangs behind the
    4 Mohm R_b (design note 41's 100 kohm piece keeps it off the gate), so it acts from about
    100 kHz to a few MHz, between the model's fast and DC terms, and no row reads it there.
    Not fixed: the fault is not committed. Cc drawn with its plates swapped would move little
    (a Metal5 plate holds a few fF to the substrate against 3 pF at the gate); the next slip to
    try was the varactor PMOS n-wells tied to VDD in place of VTUNE (note 54 took another).
53. **The model's phase node slowed trapezoidal runs fivefold.** A 1 us constant-frequency
    run of the model with tmax 5 ps took 100 s of CPU time and 1.27 million points; the same
    run with a pulsed supply took 5 s. Cause: from a `uic` start the trapezoidal rule rings in
    the phase node's derivative until a breakpoint resets it, and the step control follows the
    ringing. Fix: the model's decks run with method=gear (0.3 s, 40,000 points); the phase
    error stays at 2e-5 cycle. A first supply low-pass that switched its time constant after
    a precharge was dropped for the same reason; it now starts as the offset from vnom.
54. **The model's circuit fault: the bank's bits on each other's pins.** With note 52's slip
    out, the circuit fault that moves a model figure is tests/faults/bank_bits_swapped.patch:
    layout/core.py draws bit 1's capacitor and switch on B0 and bit 0's on B1, a slip of the
    bit list that LVS would see in `core` but that the macro's benches simulate as drawn. The
    model's tuning curves of bands 01 and 10 trade places. Bench tuning at tt with the patch
    (core extracted): band_order 2 (0 clean), overlap down to -57.7 MHz; the fault is caught
    by row band_order. The same slip fits the model without error, so the model's agreement
    row cannot catch it; the tuning bench is also the cheaper rerun (16 short transients a
    corner against bench model's 56 points).

## Control logic

55. **d_cosim counted the buffered clock twice on some edges.** Bench ctrl_sim, vco_ctrl through
    d_cosim (Icarus), the clock through sg13g2_buf_2: en_tail rose 913 cycles after en_bias,
    not 960. Cause: the adc_bridge's band between in_low and in_high (0.4 and 0.6 vdig) gives X
    where an analog sample falls inside the buffer's 40 ps edge, and Icarus takes 0-x-1 as two
    posedges. Fix: one threshold, in_low = in_high = vdig/2: 960 cycles to the picosecond.
56. **Kit buffers on the five logic pins made ctrl_sim 150 times longer.** With sg13g2_buf_2
    between the dac_bridges and the model's pins, the step stayed near 45 ps all along (2 us
    of the sequence took 150 s). Fix: the bridges drive the model's pins at vdig levels with
    0.1 ns edges; the clock keeps its kit buffer.

## Tail noise and the whole circuit with the logic

57. **The suppression row does not see the resonance.** We left the tail's base-emitter MIM out
    of the drawing (fault `tail_cbe_dropped`) and ran bench tail_noise with the tail extracted:
    the least tail noise moved from 4.96 / 4.86 GHz (LN / LP, tt) to above the 6.5 GHz end of
    the sweep, while the least suppression in 4.70-5.06 GHz fell only from 17.1 to 16.3 dB at
    tt (15.8 to 14.8 dB at ff_hot, before note 58's straps). Most of the suppression at 2f0
    comes from L_E's reactance (about 150 ohm) against 1/gm, not from the resonance, so the
    locked 8 dB row holds with or without the MIM. The specification asks that the resonance
    hold in both modes, so two project rows (`tail_resonance_ln`, `tail_resonance_lp`) hold the
    frequency of least tail noise within 4.47 to 5.31 GHz, the 2f0 band widened by 5% for the
    MIM's corner (DR-12). Clean, core and tail extracted: 4.72 to 5.24 GHz in LN and 4.62 to
    5.12 GHz in LP over the five corners; with the fault, 6.5 GHz (the sweep's end) at each.
58. **Bench tail_noise left out the drawn straps.** It simulated the extracted tail but joined
    its emitter straight to the emitter coil, without the E strap (0.82 ohm) and the CS strap
    (1.33 ohm) that the drawing's wiring include puts between them in `top/vco.spice`. Fix: the
    bench places `core_wires` as the macro does. At tt the tail current falls 1% (2.996 to
    2.963 mA in LN), the resonance moves 20 MHz up and the least suppression falls 0.2 dB
    (17.33 to 17.12 dB); ff_hot_lowv 15.47 dB, still the worst corner.
59. **Bench system ran over 33 CPU-minutes a corner.** First cut: 1 us of the sequence took
    581 s at tt (68,800 points). Causes: the CML divider, powered through both 24 us waits with
    no input, free-runs at GHz and holds the step near 15 ps; with it off, the 40 MHz clock's
    edges through its kit buffer still cost 37 s a microsecond. Fixes: the harness's `divgate`
    powers the divider with EN_TAIL in this bench only; the reference clock is a digital source
    into the co-simulated logic (its pins still reach the macro through the kit's buffers, and
    bench ctrl_sim keeps the buffered clock); tmax 5 ns (25 ns stopped the run at the second
    en_tail with timestep too small at the tail's npn13G2); a 2 fF kick from EN_TAIL onto OUTP
    stands for the noise that starts the tank. Oscillation windows cut to about 75 to 100 ns.

## CI time

60. **Second attempt on CI time: shorter reads, fewer runs.** Bench pushing now takes each
    point in two runs (step and step back in one, 27 ns; the settled run at the stepped supply,
    14 ns) in place of two 27 ns runs and a ground-held run (now `make pushing-gnd`), with 3 ns
    reads; bench phase_noise reads 3 ns windows (33 ns runs, from 42); bench tuning reads 4 ns
    (15 ns runs, from 20). At tt: pushing 927 to 726 s, phase_noise 1139 to 1013 s, tuning 267
    to 241 s. The cost a run is near 1 CPU-second a simulated ns with the extracted core from
    the first nanosecond on (2,900 points of 7 ps for 20 ns, 6 ms each): the extraction gives
    each finger its own device (265 in `core` against about 20 in its schematic), so every step
    evaluates about 400 PSP devices. A start from a larger kick (0.2 V) with the gates released
    at 5 ns settled to a frequency 4 MHz off and was dropped. Moving the fast read from 3-9 ns to
    3-6 ns after the step raised the fast pushing at tt from 25.3 to 31.2 MHz/V (LN band 11):
    part of the fast response relaxes within a few ns.
61. **The held-to-ground pushing run stops at its last point.** `make pushing-gnd CORNER=tt`
    with core and tail extracted: every run ended with "timestep too small" at the bias block's
    npn13G2 at the run's stop time (21 ns, and again at 20.6 ns), after the read windows. Cause
    not found; the same steps with VTUNE and VVAR on VDD (bench pushing) run clean. Not fixed:
    the failure is recorded in doc/records/pushing-gnd-tt.md and the datasheet keeps the
    schematic figure, saying so.
62. **The flow's power grid did not fit the first floorplan.** Bench ctrl_flow: PDN-0185, the
    TopMetal1 straps found no room in the first, smaller core. Fix: a 120 x 120 um die with an
    80 x 80 um core (flow/config.mk); 2,468 um2 of cells.
63. **The logic's outputs were unknown until the first clock edge.** Bench system's first cut
    held rst_n low from time zero: with no falling edge, vco_ctrl's asynchronous reset never
    fired and its outputs stayed unknown until the reset synchroniser saw a clock. Fix: the
    bench asserts reset on a falling edge at 2 ns, as a power-on reset does; the Icarus reset
    test (bench ctrl_sim) asserts it with no clock edge and finds every output known.

## Pushing attempts

Trial runs below are uncommitted scratch runs of the macro decks of benches phase_noise (its
K_I transient: 2% more pair current from 14.5 ns) and pushing (both runs of a point), cut to
LN, band 11, Vtune 0.2 V unless named, with the core extracted (fingers merged, `make pex`)
and the tail extracted; each change is added to the extracted core as schematic devices.
Before any change they read K_I -50.1 / -53.6 / -49.2 GHz/A and a fast pushing of
30.8 / 29.8 / 31.2 MHz/V at tt / ss_cold_highv / ff_hot (the clean-clone run of ddb169a,
unmerged fingers: 31.2 and 30.7 MHz/V at tt and ss_cold_highv, |K_I| 52.9 at ss_cold_highv).

65. **Attempt 2 on K_I: the pair's gates AC-coupled and biased under VDD.** Note 42 puts
    half of K_I in the pair, which runs into triode at the swing's peaks (the gate sits up
    to 1 V above its drain at LN band 11). Each gate now takes the opposite tank node through
    a 2.03 pF cap_cmim (36.8 um, gate on the top plate, about 4 C_gg) and its DC from VG =
    VDD - 0.25 V through 100 kohm and 4 Mohm of rppd (the varactor's gate pattern, bulk pins
    on VDD); VG is an ideal source stacked on VDD in the trial. Results, trial runs:

    | Variant | Corner | f0 (GHz) | K_I (GHz/A) | Fast / DC pushing (MHz/V) |
    |---|---|---|---|---|
    | none | tt | 2.692 | -50.1 | 30.8 / 5.8 |
    | VG = VDD - 0.25 V | tt | 2.749 | -45.4 | 27.0 / 0.5 |
    | VG = VDD - 0.25 V, Cf 20.3 um (f0 held) | tt | 2.695 | -44.3 | 25.4 / 0.5 |
    | VG = VDD - 0.25 V | ss_cold_highv | 2.846 | -50.3 | 26.4 / -0.5 |
    | VG = VDD - 0.25 V, Cc 1.0 pF | tt | 2.768 | -45.4 | 26.5 / 0.2 |
    | VG = VDD - 0.4 V | tt | 2.765 | -40.7 | 23.5 / -31.4 |
    | pair 120 um (24 fingers a side), Cf 21.3 um | tt | 2.690 | -40.9 | 24.9 / 3.2 |
    | VG = VDD - 0.25 V and pair 120 um, Cf 22 um | tt | 2.681 | -35.4 | 19.8 / -1.5 |
    | VG = VDD - 0.25 V and pair 120 um, Cf 22 um | ss_cold_highv | 2.785 | -37.2 | 20.2 / -0.7 |
    | the same with note 66's p-well | tt | 2.680 | -35.4 | 13.3 / -2.0 |
    | the same with note 66's p-well | ss_cold_highv | 2.785 | -37.9 | 13.8 / 0.1 |

    The pair's gate capacitance now reaches the tank through Cc, so f0 rises 2%; with the
    fixed MIM grown to hold it, the swing grows by 5% (1.05 to 1.11 V differential peak at tt)
    and K_I falls by a tenth, far from 20 GHz/A. A deeper bias (0.4 V) gains another 5 GHz/A
    but lowers CS by as much: the tail then sits near saturation, its current falls to 2.94 mA
    and moves with VDD, and the DC pushing reaches -31 MHz/V. The smaller pair (note 42's
    width trend), with the fixed MIM grown to hold f0, gives the same -41 GHz/A at tt at the
    cost of V_GS at ss_cold (headroom and start-up, not run). A segment of the varactor with
    its well on VDD, parked in inversion to give the opposite AM-to-FM, moved K_I by +1 to +4
    GHz/A at 80 um (taps T1 and T2, Cf cut to hold f0). Cause of the remainder: the varactor's
    share (about -23 GHz/A, note 42) is untouched, and the pair keeps part of its triode swing
    at any gate level that leaves the tail its headroom. The 0.25 V gate bias and the 120 um
    pair together reach -35.4 GHz/A at tt and -37.2 at ss_cold_highv, the best of the three
    attempts, but they spend the tail's headroom: the headroom bench's deck with this core
    reads a margin of 60 mV in LN and 172 mV in LP at ss_cold (335 and 441 mV unchanged, same
    deck), and start-up at ss_cold takes 9.2 ns (6.9 unchanged, startup's deck); swing at the
    divider, phase noise and the other bands were not run. Not fixed; the K_I row stays
    pending.
66. **Attempt 3, on the supply pushing: the pair in an isolated p-well.** The trial runs show
    that the fast pushing is not the swing's AM-to-FM of notes 42 and 46: at tt the swing
    moves by 0.5 mVppd (of 2105) for the 30 mV step, and d(swing)/d(I_tail) reads 577 V/A,
    4 R_p / pi, so the LN swing is current-limited at this point; the frequency steps by
    -1.0 MHz within the 1 ns edge and holds for 4 ns. Every node of the tank, the varactor
    gates (99.4%), VTUNE (98.6%) and CS (97%) follow the step, so only what refers to VSS
    sees it. With the pair's bulk alone moved onto a source that follows VDD, the fast
    pushing reads 13.8 MHz/V at tt, and with the whole core's VSS pin moved, 8.2: the pair's
    body (its channel-to-bulk and drain junction charge, and the body effect) is about
    17 MHz/V of the 31. The change: the pair sits in the kit's isolation box (isolbox: nBuLay
    under a p-well, NWell ring on VDD), and its p-well goes to VSS through a 4 Mohm rppd
    (w 0.5 um, l 100 um, 75 bends, bulk pin on VDD). At DC the body stays on VSS, so the
    operating point is unchanged; above about 60 kHz the p-well-to-ring junction (0.71 pF for
    a 70 x 14 um box, an estimate of the drawn pair's outline, .ac at tt) carries it with
    VDD. Results, trial runs:

    | Variant | Corner, mode | K_I (GHz/A) | Fast / DC pushing (MHz/V) | Swing (V diff peak) |
    |---|---|---|---|---|
    | none | tt, LN | -50.1 | 30.8 / 5.8 | 1.053 |
    | p-well, 4 Mohm to VSS | tt, LN | -50.6 | 13.5 / 5.2 | 1.053 |
    | none | ss_cold_highv, LN | -53.6 | 29.8 / 3.1 | 1.122 |
    | p-well, 4 Mohm to VSS | ss_cold_highv, LN | -54.0 | 13.2 / 1.8 | 1.122 |
    | none | ff_hot, LN | -49.2 | 31.2 / 10.3 | 1.025 |
    | p-well, 4 Mohm to VSS | ff_hot, LN | -49.6 | 12.3 / 9.9 | 1.025 |
    | none | ff_hot_lowv, LN | -44.8 | 22.9 / -0.6 | 0.965 |
    | p-well, 4 Mohm to VSS | ff_hot_lowv, LN | -44.4 | 6.0 / -1.0 | 0.965 |
    | none | ss_cold, LN | -49.0 | 20.8 / -0.6 | 1.063 |
    | p-well, 4 Mohm to VSS | ss_cold, LN | -48.5 | 5.7 / -0.6 | 1.063 |
    | none | tt, LN, Vtune 0.6 V | -36.4 | 29.3 / 8.5 | 0.977 |
    | p-well, 4 Mohm to VSS | tt, LN, Vtune 0.6 V | -36.3 | 14.0 / 8.4 | 0.977 |
    | p-well, box 140 x 14 um | tt, LN | -50.7 | 13.7 / 5.5 | 1.053 |
    | none | tt, LP | -43.1 | 21.0 / 8.1 | 0.629 |
    | p-well, 4 Mohm to VSS | tt, LP | -43.0 | 10.9 / 8.1 | 0.628 |
    | none | ff_hot, LP | -52.6 | 26.3 / 12.3 | 0.598 |
    | p-well, 4 Mohm to VSS | ff_hot, LP | -52.4 | 10.8 / 12.3 | 0.598 |
    | p-well on CS | tt, LN | -57.8 | 11.0 / -14.6 | 0.969 |
    | p-well on CS | ss_cold_highv, LN | -57.1 | 9.4 / -16.0 | 1.064 |

    With the body tied to CS the box's 0.71 pF loads CS at 2f0 (42 ohm at 5.4 GHz): the swing
    falls 8% and K_I grows, so it was dropped. The resistive tie meets the 23 MHz/V budget at
    50 MHz at the five corners and both Vtune points tried, whatever the box's size, with f0,
    swing and tail current within 0.1% and K_I within 1% of the unchanged core, so the
    phase-noise estimate's inputs at this point are unchanged; the 4 Mohm's noise on the body,
    14 nV/rtHz at 1 MHz, through the body's 17 MHz/V, is about -135 dBc/Hz. K_I is not touched
    (pending). Not yet in cells/ or the drawing; what the change needs there: `xcp` gains a
    VDD port and an internal p-well node PW (bulk of XM1 and XM2), one isolbox around both
    devices with its NWell ring on VDD and its substrate pin on VSS, and XRPW (rppd w 0.5 um,
    l 100 um, b 75, PW to VSS, bulk pin on VDD); in the drawing the pair's tie row ties the
    p-well (PW), not VSS, and LU.b needs measuring again, since the ties nearest the pair's N+
    then sit on PW. Also run with the change, against the unchanged core in the same scratch
    decks: bench osc at tt, swing at the divider 1196.1 / 630.0 mVppd (LN / LP) against 1196.9
    / 630.8; bench startup at ss_cold, t90 6.93 ns against 6.93. Not run: the other bands, LP
    at three corners, the crossings, mismatch, bench phase_noise in full, and the box as
    drawn.
    signoff's Magic extraction leaves the kit's isolbox out (signoff help, drawn: such devices
    need the project's own extraction of the cell); note 69 draws the box and carries its
    junction in the generated wiring include.

69. **Note 66's isolated p-well, drawn.** `xcp` takes its bodies on a node PW, which XRPW (rppd,
    w 0.5 um, l 100 um, b 75, 3.93 Mohm as drawn, bulk on VDD) ties to VSS; PW is a port of xcp
    and core. In the drawing (layout/core.py) the kit's isolbox PCell (nBuLay under the p-well,
    a 1.05 um NWell ring with its contact ring) encloses the pair, its dummies and its tie row,
    0.65 um beyond their diffusion and poly: 52.1 x 11.59 um outside. The tie row now ties PW;
    the left dummy's strip carries PW out on Metal2 to XRPW, which lies on its side left of the
    ring over an n-well joined to the ring by a strip under 3 um tall (a taller one gets the
    deck's generated nBuLay and breaks NBL.b), so its bulk and the ring are one VDD net, wired
    on Metal2 to the VDD trunk. The VSS strap runs over the tie row without touching it. Magic's
    extraction gives PW as its own net (the bodies of the pair's 80 fingers and the dummies' 4,
    and XRPW's end) and matches, but it holds no isolbox, and signoff takes no schematic with
    one without an own extracted netlist, whose base (Magic's netlist) it then doesn't write. So
    the isolbox, like the varactor wells' junction, sits in the generated wiring include
    (core_wires: XISO PW VDD VSS isolbox with the drawn l and w), which the rebuilt check holds
    to the drawing (pending row lvs-isolbox). The kit's DRC deck passes; LU.b 8.2 um
    (layout/rules.py). Runs, core and tail extracted, this revision (bench, corner):

    | Bench | Corner | Figure | Before (note 66 or the row's run) |
    |---|---|---|---|
    | pushing | tt | fast LN band 11: 14.3 / 14.6 MHz/V (Vtune 0.2 / 0.6 V); LP band 11: 10.9 / 11.4; DC LN band 11 5.7 / 8.4 | 31.2 (fast, LN) |
    | pushing | ff_hot | fast LN band 11: 13.1 / 12.4; LP band 11: 11.2 / 10.8; row figure 13.1 | 31.2 |
    | pushing | ss_cold_highv | fast LN band 11: 13.9 / 14.4; LP band 11: 10.8 / 12.5; row figure 14.4 | 30.7 |
    | pushing | ff_hot_lowv | fast LN band 11: 6.0 / 7.5; LP band 11: 7.7 / 9.1; row figure 11.9 (DC, LP band 11) | 25.3 |
    | pushing | ss_cold | fast LN band 11: 6.1 / 8.5; LP band 11: 7.3 / 12.1; row figure 12.1 | 22.2 |
    | osc | tt | f0 LN 2.3644 GHz, tank 1556.4 mVppd, divider 1197.9 / 632.0 mVppd (LN / LP), tail 2.976 / 1.496 mA | 1196.9 / 630.8 mVppd |
    | startup | ss_cold | t90 6.94 ns, 6.81 to 6.94 over the mismatch samples | 6.93 ns |
    | headroom | ss_cold | margin 337 mV (LN), 442 (LP) | 335, 441 |
    | tuning | ss_cold_highv | bottom 2.2797 GHz, top 2.7845, overlap 57 MHz, band order clean | |
    | tuning | ff_hot_lowv | bottom 2.0882 GHz, top 2.5934, overlap 50 MHz, band order clean | |
    | phase_noise | tt | LN -116.9 dBc/Hz worst, LP -116.4; Kvco peak 330 MHz/V; K_I -49.8 GHz/A | K_I -50.1 (note 66) |
    | spur | tt, ff_hot, ss_cold_highv | -58.2, -59.1, -58.2 dBc (the model's fast pushing LN band 11: 9.6, 8.7, 9.7 MHz/V) | -49.7, -49.8, -49.9 dBc |
    | spur | ff_hot_lowv, ss_cold | -62.5, -60.7 dBc (5.9, 7.2 MHz/V) | -50.4, -51.4 dBc |

    The drawn box gives the trial's figures: the fast pushing meets the 23 MHz/V budget (DR-17)
    at all five corners in every band and mode, 14.6 MHz/V worst (tt, LN band 11, Vtune 0.6 V),
    so its pending row is closed; the stretch row supply_spur now holds at all five corners (its
    pending row is closed too), and f0, swing, tail current, start-up and headroom move by under
    0.2%. Not run on the drawn box: phase noise away from tt, the crossings, and mismatch beyond
    start-up's samples.

## CI time, third attempt

67. **Third attempt on CI time: one instance a group of parallel fingers.** Note 60's cause is the
    extraction's one device a finger (265 in core, 230 of them MOS). In the macro's
    configuration the core is now Magic's netlist with each group of fingers on the same four
    nets, with the same sizes and junction areas, written as one instance with m=N
    (layout/reduce_pex.py, `make pex`): 46 MOS instances. The kit's MOS subcircuit passes m to
    the PSP model as its multiplier and scales the threshold and mobility draws by
    1/sqrt(m w l), so the circuit and its mismatch spread are those of the fingers. Bench osc at
    tt, LN: f0 2.3644 against 2.3645 GHz, 1555.0 against 1554.3 mVppd at the tank (Magic's
    netlist against the merged one), 31 against 16 CPU-s for one 35 ns run; bench phase_noise at
    tt 8.6 CPU-minutes (about 19 before), K_I and Kvco within 1% at every point. signoff/core.toml
    keeps Magic's netlist unmerged (row core_main). Two smaller cuts: bench startup's record
    from 80 to 40 ns (t90 within 4 ps at ss_cold and two samples for 25 to 80 ns records), and
    the tail current over mismatch samples read from bench current, which runs the same 35 ns
    transients for the supply-current rows, so bench osc no longer runs the samples.
    The mismatch draw changed with the netlist: see note 64. Result: the clean-clone .ci/run of fd1470e
    (the split tail and the isolated p-well in) took 1650 s on 8 cores and 167 CPU-minutes
    (user time) with the four faults, within the 30 minutes and 180 CPU-minutes; run-folder
    time by bench: phase_noise 58, pushing 31, model 16, system 15, tuning 10 minutes, the
    rest under 6 each. A 2-core machine needs about 90 minutes.
68. **The held-to-ground pushing run stopped at its last point (note 61), fixed.** The failure
    moved with the stop time: at 20.6 ns five of eight runs stopped with "timestep too small"
    at the bias block's npn13G2, at 21.3 ns none did (tt, core and tail extracted); gear stopped
    in two of eight. The deck now stops at 21.3 ns, after its last read window (17.5 to 20.5
    ns). `make pushing-gnd` at the five corners: 175 to 347 MHz/V (doc/records/), in the
    datasheet in place of the schematic figure.
70. **The bank fault's build failed once the core was merged.** The clean-clone run of cc8e520:
    fault bank_bits_swapped's build (`make pex`) stopped, since `signoff extract` matches the
    drawing to the schematic and refused the drawing with its bits exchanged (XBNK's
    capacitors and switches on the other bit), and a build that fails is no catch. The slip
    now exchanges the bits in the schematic of `core` (XBNK's B1 and B0) and in the drawing
    alike, as a designer who swapped the bank's bit order would: the extraction matches, and
    bench tuning at tt with the patch reads band_order 2 (row missed, 0 clean).
71. **The tie fault's build failed once the pair had its own p-well.** The clean-clone run of
    0602669: fault pair_tie_dropped's build (`make pex`) stopped, since with the pair's tie row
    gone its isolated p-well has no tie and the extraction's match refuses the drawing (ports
    VDD and PW shorted), and a build that fails is no catch. The fault is a drawing slip for
    the layout rules, which read only the GDS: it is built with `make gds` again, as before
    the merged netlist, and row layout_rule_lub sees it; the match's refusal is a second
    catch that signoff's fault check does not count.

## The logic benches on a clean clone

72. **d_cosim found no logic when the clone's path had capitals.** The final clean-clone
    run of 7ec7dd5 (a clone under a `mktemp -d` folder, whose name has capitals) failed rows
    ctrl_bench (en_bias never rose) and main_with_logic (en_tail never moved), while the run
    of fd1470e (a clone under an all-lowercase path) met both. Cause: ngspice lowercases the
    netlist, `sim_args` included, so Icarus was asked for the .vvp under the lowercased folder
    name, which does not exist; ngspice only printed "Unable to open input file" and ran on with
    a co-simulator of 0 inputs and 0 outputs. Fix: benches ctrl_sim and system copy the .vvp
    into their run folder and name it there in lowercase, and a log with either message
    fails the bench. Both benches, run by `signoff sim` from a clone under a folder with
    capitals: ctrl_sim 39 checks, 0 failures; system at tt 630.4 / 1195.4 mVppd (LP / LN), as
    in the run of fd1470e. The whole .ci/run of 83731e4 on a clone under a `mktemp -d` folder
    passed: faults 4 of 4, every figure as in the run of fd1470e, 1610 s and 159 CPU-minutes
    (user).

## CI time, fourth attempt: bench phase_noise

73. **Bench phase_noise ran 792 ns of whole-macro transient a corner, fixtures included.** Cause:
    24 transients of 33 ns (a 9 ns start from a 5 mV imbalance, 3 ns reads, a 7 ns re-hold before
    the Kvco read), each also carrying the tail, varactor and pair-device fixtures that only the
    .noise and .ac runs read; and every .noise run solved the whole macro's operating point. Fix:
    one deck, three kinds of run chosen by parameters (`macro` in benches/tb.spice, `fx` and `sl`
    in the deck, device lines under `.if`): the fixtures alone for .noise and .ac, the macro alone
    for the transients, the slope fixture of note 75 alone. The transient is 18.75 ns: a 1 pC
    charge across the tank starts it at its swing (a larger .ic imbalance moved the bias
    filter's operating point, note 60), 2.5 ns reads, the Kvco read 1.5 ns after the step with
    the gates held (note 74). 450 ns a corner. Run (tt, side by side with c5eec63): 298.5 against
    606.7 CPU-s; f0 within 0.007%, Kvco within 4.7 MHz/V, the estimate in its old form within
    0.24 dB; K_I within 1.9 GHz/A in LN (3.8% where it is largest) and 7 GHz/A in LP, where the
    earlier first read takes more of the start's drift. At ss_cold_highv: 277.9 against 555.3
    CPU-s, kvco_peak 391.7 against 395.4 MHz/V. reltol=1e-3 on top lost K_I (LN band 00 read
    -1.0 against -23.9 GHz/A). Record: 'Bench phase_noise: cost and the per-segment gate-bias term at tt'.
74. **The start servo pulled the held tank 18 MHz off its free frequency.** Cause: each gate's
    servo senses that gate through a 0.5 ns low-pass, which leaves a seventh of the gate's f0
    swing; fed back at 2.4 mS it acts as a 0.2 uH shunt on every gate (LN band 11: 2709 MHz held,
    2691 free), and each release then settles over a few ns (the bench waited 8.5 ns from the
    Vtune step to its read). Fix (bench phase_noise): each segment's two gates held on their
    common mode, in which the antiphase f0 swing cancels; the held and the free frequency then
    agree within 0.01 MHz, the release leaves no transient, and Kvco is read with the gates
    held. Run (tt, LN, band 11, Vtune 0.2 V, trial decks): after the Vtune step 2682.65 MHz
    read 2 ns after it with the common-mode hold, and 2682.65 MHz 12.5 ns after it with the
    per-gate servo held 6 ns and released. The other benches keep benches/gate_start.spice.
75. **The gate-bias term's summed Kvco was no bound.** Cause: the term put the summed Kvco on the
    noisiest segment's gate; the segments' slopes differ in sign at low Vtune (tt, LN, band 11,
    0.2 V: 119, 20.6, -62.3 MHz/V), where it read 5 dB low. Fix: S_f = sum K_i^2 v_i^2, each K_i
    from the slope fixture (the varactor alone at the transient's amplitude, its gates' mean held
    by an R-L open at f0, moved +-20 mV a segment) scaled by the transient's Kvco over the same
    fixture's Vtune slope, which reads 7 to 25% high unscaled. Run (tt): 123.8, 21.9, -64.2 at
    0.2 V and 119.7, 150.5, 75.1 at 0.6 V against the servo's 119, 20.6, -62.3 and 124, 152, 82;
    the term -126.3 and -123.4 dBc/Hz against -126.6 and -123.1. LN's worst Vtune moves to
    0.2 V; LN's worst estimate at tt -117.5 dBc/Hz (-116.6 before). Test: tests/test_noise.py
    (the servo's slopes by hand, the summed form 4.9 dB under them).

## The bias block drawn

80. **C_f's thirty plates broke the kit's MIM area rule.** The kit's deck allows 174,800 um2 of
    MIM a chip (MIM.gR, a recommended rule that signoff's DRC runs). C_f as thirty 75 um plates
    (253 pF) with the units' bypass plates and XCX put 220,950 um2 in `bias` alone and 238,200
    in the macro. Fix: 18 plates (152 pF) and 101 pF of thick-oxide NMOS gate (XCFM, 2520 x 10
    um, nine PCells under the plates) on VB, which has no gate current at 0.88 to 0.97 V; the
    thin-oxide device would leak 12 mV across R_f. The macro now holds 172,380 um2 with the
    tail's local MIM (note 81). Run: `signoff run signoff/bias.toml`, DRC with the recommended
    rules 0 errors.
81. **The VB strap set the tail oscillating.** The macro's VB strap, TopMetal1 from the bias
    block to the tail's VB port (1.40 ohm, 94.4 pH of loop inductance in the wiring include),
    put an inductor in the tail's base. With the emitter's capacitive load above the emitter
    tank's resonance the base shows a negative resistance, and the strap's inductance with it
    oscillated: bench osc at tt, the bias block's schematic with the strap, read 4.21 mA (LN)
    and 3.58 mA (LP) of tail current against 2.98 and 1.50, and the run took 462 CPU-s against
    35. The resonance rows did not move (bench tail_noise at tt, 4.88 / 4.76 GHz with and
    without the strap), so they could not show it. Fix (DR-30): a local MIM from VB to VSS in
    the tail cell where the strap lands (XCVB, 50 x 34 um, 2.6 pF); 1.9 pF already held the
    tail current to 2.976 / 1.496 mA at tt. Runs and table: the record "The bias block drawn:
    trial runs at tt".
82. **The extracted bias block lost 17 degrees of the bias loop's margin.** Bench bias_loop
    with the bias block extracted: 61.1 degrees in LP at tt (77.7 on the schematic), 59.0 at
    ff_hot and at ss_cold_highv, under the 60 of the row. Cause: the extraction puts 98 to 122
    fF from each unit's base to VSS, most of it the Metal5 bottom plates of the units' bypass
    MIMs over the substrate. The bypass (16.9 pF) ties each base to Y_k, so in LP four of them
    load Y, the follower's source, and its pole comes down toward the loop's unity gain (46
    MHz). Removing those four capacitors from the netlist gives back 9 degrees; turning the
    plates over only moves the load to Y_k, which the select switch puts on Y as well. Trials
    at tt: 10 pF more at X 70.4 degrees in LP, the helper's source doubled 64.4. Fix: X's
    dominant pole lowered by XMCX, 2,500 um2 of PMOS gate from X to VSS under the C_f plates
    (its n-well on VSS, in accumulation at X), since the MIM area is spent (note 80). Bench
    bias_loop at the five corners: 67.1 degrees worst (ss_cold_highv, LP), 69.1 at tt.
    Trials and figures: the record "The bias block drawn: trial runs at tt".

## Buffer drawn, off state, two repairs

87. **The buffer drawn; its wire loads give way to its extraction.** `layout/buf.py` (architecture
    9.1): the two followers (40/0.13 um, ten fingers) turned so that their gates face the bus
    taps at the coil's ports, where the buffer now takes the tank (OUTP_C, OUTN_C; it took the
    bus inside the wiring's R and L before); the twenty 2/1 um sinks as one row ABBA x 5
    between two dummies, gates on one VBN line; the coupling MIMs (16 x 16 um) in a column at
    the row's end, top plates on DIVP and DIVN at the right edge; a tie row under the row and a
    second tie above the followers (LU.b 6.3 um; 13.3 with the row alone). 102.6 x 37.5 um. The
    extraction puts 11 to 13 fF on each source node to VSS and 5.5 fF to VDD (10 fF estimated),
    6.0 and 3.9 fF on the gate leads (5), 2.0 fF on the outputs (5). `signoff run
    signoff/buf.toml`: DRC clean, LVS match, row buf_main 603.1 mVppd worst (LP, ff_hot; LN
    1125.7 to 1160.6). Bench osc at tt, macro configuration (core, tail, buffer extracted, bias
    schematic), buffer extracted against its schematic with the old loads at the old taps:

    | tt | Before | After |
    |---|---|---|
    | swing at the divider, LN / LP (mVppd) | 1197.9 / 632.0 | 1160.6 / 612.3 |
    | f0, LN / LP (GHz) | 2.3644 / 2.3773 | 2.3633 / 2.3763 |
    | VDD current, LN / LP (mA, bench current) | 4.7985 / 3.3327 | 4.8003 / 3.3329 |

    The swing loses 3.1%. Row main's worst corner, ff_hot_lowv (LP): 519.9 mVppd, from 536.7 in
    the run of fd1470e; ss_cold_highv 701.9 (bench osc, `signoff sim`, same netlists).
88. **The off state benched (architecture 9.3, DR-29).** Bench off: the macro's VDD current
    with EN_BIAS and EN_TAIL low and the IREF and VVAR sources off, read over 20 to 40 us of
    backward-Euler transients; rshunt's share from a run at twice its value. `signoff sim` at
    the five corners (core, tail, buffer extracted, bias schematic):

    | Corner | VDD current off (uA) | rshunt's share (uA) | VVAR held: VDD current / ladder (uA) |
    |---|---|---|---|
    | tt | 0.0236 | 0.0002 | 1.044 / 1.021 |
    | ss_cold | 0.0015 | 0.0002 | 0.892 / 0.891 |
    | ss_cold_highv | 0.0025 | 0.0002 | 1.203 / 1.201 |
    | ff_hot | 1.146 | 0.0002 | 2.317 / 1.174 |
    | ff_hot_lowv | 1.060 | 0.0002 | 1.928 / 0.871 |

    Rows off_current_27 (1 uA; tt and the -40 C corners) and off_current_105 (10 uA; the two
    105 C corners) hold with margins of 42 and 8.7 times. A VVAR source left on adds the gate
    ladder, VDD less VVAR over its 1.2 Mohm.
89. **A schematic run drove the gate servo's dead nodes silently** (the rest of note 51).
    Cause: ngspice makes a node of any name it does not know. benches/gate_start.spice names
    the extracted core's nets (xcore.xvar_gp0); in a `--schematic` run those nets are
    xcore.xvar.gp0, so the servo drove eight nodes that nothing else connects, the gates
    settled on R_b alone, and the benches printed figures. Fix: `meas/netnames.py` holds every
    dotted name on a deck's top level (elements and .control) to the run's netlist, each
    instance path through its subcircuits; the posts of tuning, phase_noise, pushing and
    pushing_gnd call it first and exit 1 naming the dead nets (tests/test_netnames.py). Run:
    `signoff sim signoff/records/vco.toml pushing_gnd --corner tt --schematic` fails, its post
    naming the six gate and two tap nets; the same bench extracted passes (175.3 to 274.7
    MHz/V, 182.8 to 284.0 in the record made with the buffer's schematic). Bench model's
    transistor deck carries its own copy of the servo and is not covered yet.
90. **The npn13G2 limiter's NaN at the operating point is not the point reached.** Bench osc's
    log says "The temperature limiting function received NaN" before gmin stepping completes,
    at every corner (in both modes at tt, each run alone). Cause: an iterate on the way gives
    the self-heating limiter a NaN; the message shows once a process. The start stays as it is. Bench op_check
    (records, doc/records/op-check.md) compares osc's starting point with the end of a
    power-up sweep of VDD from 0 in 10 mV steps: the same tail current within 38 ppm and VB
    within 5.6 uV at the five corners, both modes; the settled current lies 0.07 to 0.26% above
    it (the tail 0.1 to 0.45 K warmer while the tank swings). Source stepping alone fails
    with NaN at every node.

## CI cost: pushing, tuning and the model's staircase

94. **Pushing, tuning and the model's staircase spent most of their time waiting for a start
    that drifted.** Cause: the 5 mV start took 6 to 7 ns to reach full swing, and the gate servo's
    release left the frequency drifting by 0.3 to 2 MHz over nanoseconds, so each run waited
    10 ns before its first read and bench pushing read its fast step against a step back to
    cancel the drift (18.5 and 10.1 MHz/V on the two steps at tt, LN band 11: the drift, not the
    pushing). Fix: a kick of 0.1 ns across the tank (benches/tb.spice, 10 mA in LN, 3 mA in LP)
    sets about the final swing without moving the operating point (an .ic at full swing ran the
    tail at 2.50 mA against 2.97 mA for microseconds); bench pushing runs each point twice,
    stepping 30 mV inward from the corner's supply and back to it from 30 mV inward, so the
    drift, alike in both, cancels, and the second run's first read against the first run's is
    the DC figure; the model's staircase drives VTUNE through 5 ohm (through 50 ohm the 0.8 V
    point was still 6 mV off 1.5 ns after its edge) and holds each point 1.25 ns; reltol 1e-3
    in these three decks. Whole-macro transient a corner: pushing 661 to 297.6 ns, model 448 to
    296.8, tuning 243 to 172.8. Runs at tt (doc/records/ci-cost-tt.md): pushing's worst 14.56 to
    10.58 MHz/V (a tenth of the margin is 4.5), tuning's figures within 1.2 MHz and the gate
    offset 0.40 to 0.59 mV (LN), the model's agreement 0.260 to 0.283%, its fast pushing within
    1.6 MHz/V. A gate servo with two low-pass stages held the frequency where the released tank
    runs (one stage held it 20 MHz high) but left each gate's average 2.3 mV off its level,
    against 0.3 to 0.45 mV with one stage: the benches keep one stage.

95. **Bench system spent its CPU on oscillation that no figure read.** Cause: the tank ran 223
    ns (123 LP, 100 LN) at reltol 1e-4 for two 8 ns reads, about 80% of the run's CPU; the
    waits ran at tmax 5 ns. Fix: the bench's requests (not the logic) raise ln_req the cycle
    en_tail is seen and end the run 2 cycles after the second en_tail (98 and 50 ns of
    oscillation; the logic's synchronizers set the first); reltol 1e-3; tmax 10 ns (20 ns
    stopped the run at the first en_tail at ff_hot_lowv, timestep too small in the tail's
    npn13G2). Run: `signoff sim signoff/vco.toml system`, tt 153.7 to 58.3 s, ff_hot_lowv 148.8
    to 50.6 s, the swings within 2.4 mVppd (a tenth of the margin is 11.8); f0 reads 0.2 to
    0.5% low at reltol 1e-3 (the step grows to 11 to 18 ps while the tank runs) and is not
    judged here (record: Bench cost: system, osc, current, startup and headroom).
96. **Benches osc, current and headroom waited 20 ns for a 5 mV start.** Cause: the tank took 6
    to 7 ns to reach full swing and the reads began at 27 ns. Fix: the kick of design note 94
    (not in bench startup, which measures the start), osc and current read 12 to 18 ns of 18 ns
    runs, headroom 12 to 20 ns; startup runs 30 ns (t90 within 7 ps of the 40 ns run).
    Whole-macro transient a corner: osc 70 to 36 ns, current 560 to 288 ns (8 samples), startup
    360 to 270 ns (ss_cold and 8 samples), headroom 70 to 40 ns. Runs at tt and the worst
    corners: swing within 0.41 mVppd, tail current within 1.6 uA (a tenth of the margin is 4.4
    uA LN, 3.3 uA LP at ss_cold_highv), headroom within 0.9 mV; CPU at tt osc 26.8 to 15.9 s,
    current 199.8 to 124.1 s.
97. **reltol 1e-3 put the operating point of mismatch samples on a false solution.** Cause: the
    looser tolerance let the operating point settle on a false solution. At reltol 1e-3 (tried
    in osc, current, headroom and startup), samples 1, 2, 5 and 6 of the six of bench current
    (tt) that ran started from a point with the pair's p-well at -8.55 V (its tie to VSS is 4
    Mohm), CS at 0.32 V against 0.64 V, and read the tail current up to 23 uA low (3.05108
    against 3.07415 mA, sample 5, LN); the nominal corners landed right. The step stayed at the
    8 ps ceiling, so the tolerance bought nothing in these decks. Fix: reltol 1e-4 in osc,
    current, headroom and startup. Bench system starts with both enables low and settles for 24
    us before any read; its p-well starts under 30 uV at ss_cold and ss_cold_highv, and its
    tail current matches reltol 1e-4's within 0.1 uA at tt and ff_hot_lowv. The decks of design
    note 94 run at 1e-3 without samples; not checked here. Run: `signoff sim -j 1
    signoff/vco.toml current --corner tt`, each sample's `xh.xdut.pw` in the initial solution
    of its run log.

## Records on the drawn blocks

98. **Bench headroom reads a tail device that is no longer there.** It reads the first tail
    device's temperature node as `xt.x20.t` (Magic's instance number). Since the tail's local
    MIM (note 81) the extraction numbers the ten npn13G2 X21 to X30, and X20 is a clamp PMOS
    with no node t. Every run stops ("no such vector xh.xdut.xt.x20.t") and row tail_headroom is
    not measured: `make crossings` at all eight crossings (the record "Crossings"), and CI's
    own bench at tt (`signoff sim signoff/vco.toml headroom --corner tt`, the same error).
    Bench op_check and its post script read the same name. Fix, for the benches' owner: find the tail's first
    npn13g2 in the run's netlist rather than by its number, as meas/netnames.py does for inner
    nets, so that a renumbering fails in words or follows the device. A copy of CI's run at tt
    reading x21 ran clean: V_CE margin 421.6 mV in LN, 568.2 in LP (trial, not a record).
    Fixed in 650d0f0 (headroom, op_check and its post read x21, whose name the run fails on if
    it moves again): `signoff sim signoff/vco.toml headroom --corner tt`, 421.62 mV.
99. **Bench phase_noise defines its start kick twice.** The merge of the shorter phase_noise
    bench (a86567d) and the kicked start of note 94 put two sources named IKICK across the
    tank into one deck: `benches/tb.spice` now holds one (zero unless kick=1), and
    `benches/phase_noise.sp` keeps its own 1 pC kick. ngspice stops at the netlist ("device
    already exists, bail out"), so the bench gives no value at any corner: `make pn-sweep
    CORNER=ff_hot` (the record "Phase-noise sweep at ff_hot"; CI's run and the sweep alike) and
    `signoff sim signoff/vco.toml phase_noise --corner tt`, the same error. Each branch ran clean
    alone. Fix, for the benches' owner: rename the bench's own source (tb.spice's stays at zero
    there), which leaves the circuit each branch measured; a copy of the ff_hot run so renamed
    ran past the netlist into its fixtures (stopped after 90 s, a trial). Fixed in 507064a (the
    bench's own source is IPNK): `signoff sim signoff/vco.toml phase_noise --corner tt` ran
    whole, LN -117.5 and LP -117.3 dBc/Hz.

## The pair's p-well in the operating point

100. **With the bias block extracted, LN ran 40 to 55 MHz high at tt.** Bench tuning on main
    after the bias block's merge read LN band 11 at 2.742 GHz (Vtune 0.2 V; 2.690 before) and
    every LN band 5 to 53 MHz high, LP unchanged; bench pushing's first run in LN band 11 read
    55 MHz above its second, 30 mV lower. Cause: the transient's operating point (with the
    tank's .ic) settled with the pair's isolated p-well PW at -8.55 V, which its 4 Mohm tie pulls
    back over milliseconds: CS sat 0.2 V low and the pair's body effect moved the tank; a plain
    `op` of the same netlist found PW at 30 uV, and the schematic bias block's netlist found it
    too. Fix: PW held at 0 V in the operating point (.nodeset and .ic, benches/tb.spice, and
    benches/model_tran.sp and benches/system.sp, which do not include it). Run (pushing deck, tt,
    LN band 11, Vtune 0.2 V, one transient): PW -8.550 V and 2743.0 MHz before, 0.000 V and
    2688.6 MHz after, as with the schematic bias block (2688.6 MHz). The false point is the one
    design note 97 met in mismatch samples at reltol 1e-3.

101. **Fingers with drain and source exchanged stayed apart in the merged netlists.** Cause:
    layout/reduce_pex.py grouped fingers on the same four nets in Magic's order and with equal
    junction areas, so a row's alternate fingers (drain and source exchanged) and its two edge
    fingers (less shared diffusion) became separate instances: core 46, bias 62, buf 14 of 230,
    388 and 42 fingers. Fix: a group is keyed on its two diffusion nets in either order; the
    instance carries the group's mean junction areas and perimeters, each finger's taken in the
    instance's order, so each net keeps its fingers' summed junction: core 23, bias 36, buf 5
    instances. Run (the pushing deck's LN band 11 point at tt, 12 ns, the two netlists side by
    side): 5.4 against 7.4 CPU-s, 2688.577 MHz and 1.0573 V in both; bench tuning at tt: every
    row's figure as before to the printed digit. The mismatch samples draw anew with the groups.
    Each leaf's own configuration judges that leaf on Magic's netlist (design notes 105, 106).

## Bench phase_noise's CPU, second round

102. **reltol 1e-3 lost K_I in note 73 through the p-well's false point, and is still not
    taken.** Cause: without the p-well hold of note 100 the transient's operating point at 1e-3
    put PW at -8.50 V (tt, LN, band 00, Vtune 0.2 V: K_I -7.8 against -23.9 GHz/A); with the
    hold, which benches/tb.spice gives this deck's transients too, all 24 start within 20 mV
    of 0 V and K_I reads -23.9. Yet 1e-3 moves K_I of LP band 11 at tt by 3.1 GHz/A (a tenth
    of current_pushing's distance to its bar is 2.9) and LN band 10's estimate at
    ss_cold_highv by 0.49 dB (a tenth of the stretch row's margin is 0.27); 3e-4 moves the
    first alike, and against 3e-5 both 1e-4 and 1e-3 read K_I up to 3 GHz/A off. Fix: the
    transients keep 1e-4; the post fails a point whose p-well leaves 0 V by more than 0.1 V
    (tests/test_posts.py). Run: trial decks at tt and ss_cold_highv, record 'Bench
    phase_noise: reltol and the slope fixture, second round'.
103. **The slope fixture ran 7 ns at a 4 ps ceiling for slopes settled by 2 ns.** Cause: the
    gates' R-L hold settles within 2 ns (the slopes read 2 to 4 ns and 4.5 to 7 ns differ by
    0.65 MHz/V at most), and the ideal 2.4 GHz drive needs no 4 ps step. Fix: 4 ns at a 16 ps
    ceiling, read 2 to 4 ns; the fixture's CPU 56 to 18 s at tt, each K_i within 0.64 MHz/V,
    the gate-bias term within 0.03 dB and the estimate within 0.01 dB. One-sided differences
    from the plain copy (five copies instead of eight) moved a slope by 11 MHz/V: not taken.
    Run: the fixture alone at the base run's amplitudes, same record; the bench at tt beside
    85cb4e2, 240.3 against 276.2 CPU-s, every row's figure within 0.003.

## Records rerun after notes 98 to 100

105. **`make pex` stops on a clean build and re-extracts nothing on a built one.** Since note
    101 the leaf configurations core, bias and buf name their merged netlist as `extracted`,
    and `signoff extract` on such a configuration copies that file rather than extracting the
    drawing. With no build folder `make pex` stopped at its first cell ("FAIL core: extracted
    of core: there is no file build/extracted/core_reduced.spice"), so CI on a clean clone stops
    there. With the merged netlists in place it wrote them over Magic's netlists (core.spice
    held 23 instances for 230 fingers) and merged them again: a changed drawing never reaches
    the simulated netlists, and `make check-rb-bulk` reads a merged netlist. Fix, for the
    Makefile's owner: `make pex` extracts each leaf with a configuration that does not name its
    own merged netlist. The records below ran on netlists extracted from copies of the three
    configurations without their `extracted` lines and merged once; `make pex model rtl` as it
    is then gave the same netlists (the merge of a merged netlist differs only in its header).
    Run: `make pex model rtl` on revision 637ed7c without a build folder. Fixed: the leaf
    configurations judge their own leaf on Magic's netlist again (no `extracted` for it);
    `make pex` on a clean clone ran through (23, 36 and 5 instances).
106. **The clean-clone CI run of 3eb372c failed twice.** (a) Bench model at ss_cold, ff_hot and
    ff_hot_lowv: a 1.8 ns read of LN band 00 at Vtune 1.1 V (about 2.15 GHz, 3.9 periods) held
    two whole cycles, under the three the reads ask. Fix: 2 ns reads, the holds 1.1 ns after
    each Vtune step (the count stays 296.8 ns a corner). Run: bench model at ss_cold, ff_hot,
    ff_hot_lowv and tt, every row met (model_agreement 0.337% worst at ss_cold, 0.299% at tt).
    (b) Fault tail_cbe_dropped: its build stopped, since `make pex` had begun to extract the
    tail and the extraction's match refused the drawing the fault changes alone; a build that
    fails is no catch. Fix: `make pex` extracts the drawn leaves only, as before, and the tail
    enters every configuration as signoff's own extraction. Run: the fault's patch and `make
    pex` on a copy.
