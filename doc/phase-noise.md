# Phase-noise estimate

ngspice has no periodic noise analysis, so the VCO's phase noise is an estimate built
from .noise, .ac and transient runs, and every figure made from it says so. This note
gives the formula of each contributor as `meas/noise.py` implements it, with its
assumptions, what it leaves out, and the conventions that decide its factors of 2.
The phase_noise bench supplies the inputs from its own runs (architecture, section 4).

## Conventions

| Quantity | Meaning here | What the wrong reading costs |
|---|---|---|
| L(f_m) | single-sideband phase noise at offset f_m, dBc/Hz; L = S_phi / 2, S_phi the one-sided phase density (rad^2/Hz) | reading S_phi as L: 3 dB |
| densities | one-sided: V/rtHz, A/rtHz, Hz/rtHz, as ngspice's .noise prints them | |
| A | differential peak amplitude of v(outp) - v(outn), i.e. half the differential peak-to-peak swing | single-ended peak (A/2): 6 dB; rms (A/sqrt 2): 3 dB |
| R_p | differential parallel resistance of the loaded tank at f0, across OUTP-OUTN, the same nodes as A; each half of the tank is R_p / 2 to its centre tap | per-half value read as differential: 3 dB in the tank term, 6 dB in the tail term |
| Q | loaded Q of the tank, Q = R_p / (2 pi f0 L_diff) | |
| K_I, Kvco | frequency sensitivity in Hz/A and Hz/V (either sign; squared) | MHz read as Hz: 120 dB |

A current-limited NMOS-only pair steers its tail current I fully from one side to the
other: the differential tank current is (I/2) s(t), s = +-1 at f0, whose fundamental is
(4/pi)(I/2), so A_cl = (2/pi) I R_p. (A text that writes this amplitude as (4/pi) I R
means R = R_p / 2, the resistance of each half.)

**From a current noise to L.** Once the pair cancels the tank loss, the resonator's
impedance at f0 +- f_m is |Z| = R_p f0 / (2 Q f_m). A noise current near f0 splits into a
part in phase with the carrier (amplitude noise, removed by the amplitude limit) and a
part in quadrature (phase noise); a white density S has S/2 in each. A quadrature
current density S_q gives

    L = S_q * 2 |Z|^2 / A^2

For the tank's own loss, S = 4 k T / R_p, this is L = 4 k T R_p / A^2 (f0/(2 Q f_m))^2,
the same as Leeson's 2 k T / P_sig (f0/(2 Q f_m))^2 with P_sig = A^2 / (2 R_p) the power
the tank dissipates (Leeson, 'A simple model of feedback oscillator noise spectrum';
Lee and Hajimiri, 'Oscillator phase noise: a tutorial').

**From a frequency noise to L.** A frequency noise of one-sided density s_f (Hz/rtHz) at
f_m gives S_phi = s_f^2 / f_m^2 and L = s_f^2 / (2 f_m^2) (`fm_dbc_hz`).

## Contributors

### 1. Tank loss noise with the pair's excess factor (`tank_dbc_hz`, `excess_factor`)

    L = 10 log10[ 4 F k T R_p / A^2 * (f0 / (2 Q f_m))^2 ]
    F = 1 + gamma * A_cl / A,   A_cl = (2/pi) I_tail R_p      (F = 1 + gamma when A = A_cl)

T in K, k = 1.380649e-23 J/K, gamma the channel noise factor of the pair's devices
(drain noise 4 k T gamma g_m). This is Leeson's form with the excess factor of a
cross-coupled NMOS pair after Rael and Abidi, 'Physical processes of phase noise in
differential LC oscillators' (CICC 2000): the pair's term is proportional to the tail
current over the amplitude, and equals gamma at the current-limited amplitude. It is
written here as gamma A_cl / A so that it does not depend on how a text names its tank
resistance. Without I_tail the code takes the current-limited case, F = 1 + gamma. The
tail's own term of Rael and Abidi's factor is the separate contributor 2.

Assumptions: the pair switches fully, fast against the period (amplitude well above the
pair's switching window); R_p holds every loss of the loaded tank (coil, varactors,
bank, buffer input, the pair's output conductance); the loss is thermal at the run's
temperature; f_m lies in the 1/f^2 region and well below f0 (the code refuses
f_m > f0/10). Left out: the pair's noise in the voltage-limited regime (pair in triode
at the swing's peak, likely in low-noise mode near the supply) beyond the growth of
gamma A_cl / A; the common-source node's capacitance, which widens the switching window
and adds noise; flicker noise and its upconversion (the 1/f^3 region).

### 1b. The same noise through current pushing (`ampm_dbc_hz`)

    L = 10 log10[ K_I^2 (pi/2)^2 2 i_n^2 / (2 f_m^2) ],   i_n^2 = F 4 k T / R_p

The half of the tank's and the pair's noise current that lies in phase with the carrier is
not harmless: it moves the amplitude, and while the amplitude follows it the frequency moves
too, which is what the current pushing K_I measures. The pair delivers (2/pi) I at f0, so an
in-phase current i acts as a tail-current change of (pi/2) i; taken down to f_m, the in-phase
part of a one-sided density i_n^2 near f0 has the density 2 i_n^2. An impulse-sensitivity run
on the extracted core (tt, LN, band 11, Vtune 0.2 V: charge impulses of 0.01 q_max across the
tank at 24 phases, the phase read 20 to 30 periods later) gave Gamma_rms 1.27 against the
ideal 0.71: for the tank's loss alone (R_p 556 ohm) -125.6 dBc/Hz, where the closed form of
contributor 1 with F = 1 gives -130.6 and this term at the bench's K_I of -49.9 GHz/A gives
-127.4; the two sum to -125.7. Assumptions: the noise is stationary, so half of it lies in
phase (the pair's noise is injected mostly near the zero crossings, where it moves the phase
and little of the amplitude, so taking it as stationary errs high); the amplitude follows at
f_m (f_m far below the amplitude's own bandwidth); K_I linear over the noise.

### 2. Tail current noise near 2 f0 (`tail_2f0_dbc_hz`)

    L = (i_n^2 / 2) * (4 / (3 pi))^2 * 2 |Z|^2 / A^2
      = 10 log10[ (4 / (3 pi))^2 i_n^2 R_p^2 / A^2 * (f0 / (2 Q f_m))^2 ]

i_n is the tail's output noise current density at 2 f0 (A/rtHz). The pair steers
(I + i_n) s(t) / 2 into the differential tank. Noise near 2 f0 is brought next to f0 by
s's fundamental (4/pi) and by its third harmonic (4/(3 pi)), each carrying half of the
product there. Of the tail noise, the half in quadrature with the carrier's second
harmonic (i_n^2 / 2) lands in quadrature with the carrier, and both paths add:
(1/2) (1/2) (4/pi + 4/(3 pi)) = 4/(3 pi). The in-phase half lands as amplitude noise,
(1/2) (1/2) (4/pi - 4/(3 pi)) = 2/(3 pi), and the limit removes it. A test mixes a tone
at 2 f0 + d with a square wave by FFT and finds both numbers. At the current-limited
amplitude the form reads (4/9) (i_n / I)^2 (f0 / (2 Q f_m))^2: the tail's relative
current noise near 2 f0.

Rael and Abidi identify tail noise near 2 f0 as the tail's main path into phase noise.
The resonant emitter inductor exists to lower exactly this i_n (in the paper on low-noise
biasing by resonant inductive degeneration of the tail current source, section 3.3, the
tail's share of its example's phase noise falls from 60% to 10%).

Assumptions: hard switching (a square s(t); a softer switching function has weaker
harmonics and converts less, so the form errs high); all of i_n reaches the pair (the
common-source node's capacitance, which shunts part of it, is ignored, which also errs
high); i_n is flat over 2 f0 +- f_m. Left out: tail noise near 4 f0 and higher even
harmonics.

### 3. Low-frequency tail noise through current pushing (`tail_lf_dbc_hz`)

    L = 10 log10[ (K_I i_n)^2 / (2 f_m^2) ]

i_n is the tail's output noise current density at f_m (A/rtHz): base shot noise and the
filter resistor's noise into the bias node's impedance, and the reference's noise through
the filter (DR-2). K_I (Hz/A) is the measured current pushing. Assumptions: the frequency
follows the tail current quasi-statically at f_m (far below the tank's bandwidth and the
bias network's corner) and linearly over the noise. The resonant emitter inductor is a
short at f_m and does not lower this term; its budget is -125 dBc/Hz.

### 4. Varactor gate-bias noise (`gate_bias_dbc_hz`; the closed form `varactor_bias_dbc_hz`, `gate_bias_noise`)

The bench's form, for the segmented varactor: each segment's gate noise v_i (the mean of its
two sides, measured) acts through that segment's own slope K_i, and the segments' bias paths
are uncorrelated:

    S_f = sum_i K_i^2 v_i^2,   L = 10 log10[ S_f / (2 f_m^2) ]

The slopes differ in sign where a segment sits past its C-V step (tt, LN, band 11, Vtune
0.2 V: 119, 20.6 and -62.3 MHz/V on the extracted core, which sum to 77), so the summed Kvco
on the noisiest gate, which the bench took before, is no bound: there it read -131.5 dBc/Hz
where the sum above gives -126.6.

The closed form below is for one gate per side:

    v_n^2 = 4 k T R_b / (1 + (2 pi f_m R_b C_g)^2)          each gate node, V^2/Hz
    S_f   = 2 (Kvco / 2)^2 v_n^2                              Hz^2/Hz
    L     = 10 log10[ S_f / (2 f_m^2) ]

Each side's bias resistor R_b drives its own gate node, whose capacitance to AC ground
C_g is the coupling capacitor plus the varactor. A gate voltage moves only its own half
of the varactor, so it tunes through Kvco/2; the two sides are uncorrelated and add as
powers. Above the R_b C_g corner v_n^2 tends to 4 k T / (R_b (2 pi f_m C_g)^2), which is
why a large R_b helps. Assumptions: Kvco taken at the point of interest (the worst case
is its peak); R_b's noise thermal. Left out: flicker noise of the bias resistor and of
the bias source; the Vtune source's noise, which belongs to the loop filter and is
printed apart (per kohm of source resistance: `fm_dbc_hz(f_m, |Kvco| sqrt(4 k T 1e3))`),
not added.

### 5. Sum (`total_dbc_hz`)

    L_total = 10 log10( sum 10^(L_i / 10) )

The contributors are taken as uncorrelated.

## What the estimate leaves out

Flicker noise and the 1/f^3 region; amplitude-to-phase conversion of noise other than the
tank's and the pair's near f0 (contributor 1b);
the buffer's and the divider's noise and their load's noise; supply and substrate noise;
correlation between contributors; any noise that .noise at the bias point does not show
(the devices are silent in transient). Each input (A and f0 from a transient; R_p, Q,
gamma and the noise densities from .noise and .ac; K_I and Kvco from sensitivity runs)
carries its own run's error.

## How bench phase_noise gets its inputs

Per mode, band and Vtune (0.2, 0.6 and 1.0 V in CI; `make pn-sweep` runs 0.2 to 1.0 V in
0.1 V steps), from its own runs (no results are shared with other benches):
- f0, the differential amplitude A and the pair's current: one 18.75 ns transient of the
  whole VCO, which carries no fixture. A 1 pC charge across the tank starts it at its swing
  with the operating point left balanced; the varactor gates (on each segment's common mode)
  and VTUNE are held at their settled levels until 4 ns, and the bench reads 6.75 to 9.25 ns.
  The pair's current is i(L2) - i(L1) of the tank coil's halves, in which the differential
  tank current cancels. The pair's p-well is held at 0 V in the operating point, and the post
  script fails a run where it leaves 0 V by more than 0.1 V: the false operating point of
  design note 100 reads K_I a third of its value (design note 102);
- K_I: a test current of 2% of the mode's tail current is drawn from CS at 9.25 ns and f0 is
  read again over 12.25 to 14.75 ns. K_I is the frequency step over the pair's current step,
  and the post script fails unless the pair's current moved by at least 75% of the test
  current (design review DR-15), so a test current that misses the pair cannot read low;
- Kvco: Vtune steps 50 mV toward mid-range at 14.75 ns through 50 ohm with the gates held
  again, and f0 is read over 16.25 to 18.75 ns. This is the settled slope beside the point.
  The common-mode hold does not load the tank (the held and the free frequency agree within
  0.01 MHz), so the read needs no release;
- each segment's slope K_i: the slope fixture, the varactor cell alone driven across its
  tank ports at the transient's amplitude, its gates' mean held by an R-L open at f0, in
  eight copies (as is, VTUNE stepped as in the transient, each segment's gates +-20 mV),
  4 ns read over 2 to 4 ns, once its gates' hold has settled (design note 103). Its
  capacitance slopes read 7 to 25% high against the transient's Kvco (the extracted core's
  gate parasitics and the waveform are not in it), so K_i = Kvco (dC/dV_i) / (dC/dVtune):
  the fixture gives the shares, the transient the scale. At tt, LN, band 11 this gives
  123.8, 21.9 and -64.2 MHz/V at Vtune 0.2 V and 119.7, 150.5 and 75.1 at 0.6 V, against
  119, 20.6, -62.3 and 124, 152, 82 moved through the start servo on the extracted core;
  the gate-bias term reads -126.3 and -123.4 dBc/Hz, against -126.6 and -123.1 with those;
- R_p = pi A / (2 I) and Q = R_p / (2 pi f0 L_diff), with L_diff = 2.5 nH, the tank
  coil model's: where the swing is voltage-limited (A below (2/pi) I R_p) this reads R_p
  low. The tank term then reads high (it goes as F / R_p with F = 1 + gamma here), and the
  2f0 term does not depend on R_p, so the estimate errs on the safe side;
- gamma from the kit's model: a copy of one pair device (w 200 um, l 0.13 um, 40 fingers)
  with its gate and drain on VDD, its source on a node set by a current source (held at AC
  ground) and its body on VSS, as the pair sits at its balanced point; gamma = S_id /
  (4 k T g_m) from its drain noise at 100 MHz (.noise) and g_m at 10 MHz (.ac), at half the
  mode's tail current and at all of it, the larger taken (0.92 and 0.97 at 1.5 and 3 mA, tt;
  an assumption of 1.5 stood here before);
- the tail's output noise current at 2 f0 and at 1 MHz: .noise of the tail as it sits in
  the macro (benches/tail_fixture.spice), collector held at 0.6 V;
- the gate-bias noise: .noise of the varactor cell at 1 MHz with its tank ports at AC
  ground (the coil is a few ohm there) and VTUNE ideal, read on the mean of the two sides'
  gates of each segment (a frequency moves with the sum of both sides' capacitance, and
  the ladder's noise is common to both), each through its own K_i (contributor 4).

The band's figure is the worst Vtune's total (second review of the plan, case 2). The
Vtune source's own noise is printed per kohm of source resistance, apart, not added. The
bench also prints the largest Kvco and |K_I| of each mode and band (kvco_peak_mhz_v,
ki_max_ghz_a), which the project rows hold to 450 MHz/V and 20 GHz/A.

## Results

ESTIMATE at 1 MHz offset, the four leaves extracted, each from one run of bench phase_noise at
the corner in the clean-clone CI run of 3eb372c (Vtune 0.2, 0.6 and 1.0 V; the bench is
unchanged at dacd4e8); the worst band of each mode. The tank's noise enters twice (the
closed form and through K_I, section 1b), the pair's gamma is read from the kit's model (0.94
to 0.97 in LN, 0.88 to 0.94 in LP), and the gate-bias term is the per-segment sum.

| Corner | LN (dBc/Hz) | LP (dBc/Hz) | Largest term in LN (worst band) |
|---|---|---|---|
| tt | -117.4 | -117.3 | tail at 1 MHz through K_I -119.8, band 11, Vtune 0.2 V (K_I -48.9 GHz/A) |
| ss_cold | -119.4 | -118.2 | tail at 1 MHz through K_I -121.7, band 11, Vtune 0.2 V (K_I -45.7 GHz/A) |
| ff_hot | -116.2 | -116.2 | tail at 1 MHz through K_I -118.9, band 11, Vtune 0.2 V (K_I -48.4 GHz/A) |
| ff_hot_lowv | -117.1 | -116.2 | tail at 1 MHz through K_I -119.7, band 11, Vtune 0.2 V (K_I -42.1 GHz/A) |
| ss_cold_highv | -117.7 | -118.6 | tail at 1 MHz through K_I -119.5, band 11, Vtune 0.2 V (K_I -53.1 GHz/A) |

The limits are -110 and -104 dBc/Hz, the stretch -115 (LN): all met, LN worst -116.2 at ff_hot.
The low-frequency tail noise through K_I at Vtune 0.2 V in band 11 (42 to 53 GHz/A) is the
largest term at every corner; in band 11 the tank's closed form lies at -126 to -129, the tank
through K_I at -124 to -126, the gate-bias sum at -124 to -129 and the tail's 2f0 term at -138
to -142 dBc/Hz. The full Vtune sweep at ff_hot (the record "Phase-noise sweep at ff_hot") agrees
with CI's three points in all eight bands and modes.

## Checks

`tests/test_noise.py` compares every contributor with a number computed by hand (written
beside each test), shows that the factor-2 conventions move the result by the steps in
the table above, checks 4/(3 pi) and 2/pi against a square-wave mixing by FFT, and shows
that non-physical input (negative or zero resistance, amplitude or density, NaN, an offset
not well below f0, a zero sensitivity) fails with a clear error.
