tail_noise: resonant tail against a plain npn13G2 tail at equal current (.op and .noise only)
* The resonant tail as it sits in the macro: bias -> VB -> tail (npn13G2 Nx=10, base-emitter MIM, clamp) ->
* E -> coil_emitter -> VSS; the collector is held at 0.6 V (the CS node's DC level) through a 0 V sense source.
* The plain tail: the same npn13G2 geometry (Nx=10) with its emitter grounded, fed by its own copy of the
* bias block, whose IREF a bisection in the control block sets so that its I_C matches the resonant tail's
* within 1%.
* Output noise current of each tail: 0 V sense source in the collector, CCVS (1 V/A) -> A/rtHz as V/rtHz.
* Pins: PWL sources into kit buffers sg13g2_buf_1 on vdig; the buffer outputs drive the macro's raw pins.
* The deck prints, one line per mode (LN = low noise 3 mA first, then LP = low power 1.5 mA), itail_ma and
* icmatch_pct, and writes both spectra and the resonant tail's noise near 1 MHz; meas/post_tail_noise.py
* prints suppression_db (least over 4.70-5.06 GHz, one per mode), resonance_*_ghz and inoise_1mhz_*_pa.
* A current or match out of its sane range stops the run with an ngspice error, and the post script exits
* non-zero on a missing table (DR-8). The plain tail ships with the product as this comparison.
* The benches/tail_fixture.spice copy of the resonant side serves bench phase_noise.
* Transients: 0.

.include top/coil_emitter.spice

vdd vdd 0 {vdd}
vdg vdg 0 {vdig}

* ---- digital pins: PWL -> sg13g2_buf_1 on vdig -> pin (levels held for .op and .noise)
ven  en_in  0 pwl(0 {vdig} 1u {vdig})
vent ent_in 0 pwl(0 {vdig} 1u {vdig})
vln  ln_in  0 pwl(0 {vdig} 1u {vdig})
xben  en_bias en_in  vdg 0 sg13g2_buf_1
xbent en_tail ent_in vdg 0 sg13g2_buf_1
xbln  ln      ln_in  vdg 0 sg13g2_buf_1

* ---- resonant tail as in the macro
iref1 vdd iref1 dc 100u ac 1
rref1 vdd iref1 1meg
xb1 iref1 ln en_bias vb1 vbn1 vdd 0 bias
xt1 cs1 e1 vb1 en_tail vdd 0 tail
xle1 e1 0 coil_emitter
vcs1 csx1 0 0.6
vsense1 csx1 cs1 0
hn1 nout1 0 vsense1 1

* ---- plain tail: same npn13G2 geometry, emitter grounded, its own bias copy (IREF set by the search)
iref2 vdd iref2 dc 60u ac 1
rref2 vdd iref2 1meg
xb2 iref2 ln en_bias vb2 vbn2 vdd 0 bias
xq2 cs2 vb2 0 0 npn13G2 Nx=10
vcs2 csx2 0 0.6
vsense2 csx2 cs2 0
hn2 nout2 0 vsense2 1

.option method=gear reltol=1e-4 rshunt=1e12
* rshunt: 1 Tohm from every node to ground (1 pA at 1 V) lets the .op converge from scratch with two bias
* copies at ss_cold in LP; without it the .op fell back to a transient op with C_f not charged (schematic runs)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* working vectors live in the const plot, visible from every analysis
setplot const
let fails = 0
foreach lnpin 1 0
  if $lnpin = 0
    alter @vln[pwl] = [ 0 0 1u 0 ]
  end
  op
  set t = $&i(vsense1)
  setplot const
  let it1 = $t
  * bisection on the plain tail's reference so that its I_C matches it1 (at equal IREF the plain tail runs
  * higher: it has no emitter drop)
  let lo = 30u
  let hi = 110u
  let mid = 70u
  repeat 14
    let mid = (lo + hi)/2
    alter iref2 dc = mid
    op
    set t = $&i(vsense2)
    setplot const
    let it2 = $t
    if it2 > it1
      let hi = mid
    else
      let lo = mid
    end
  end
  let itail = it1*1e3
  let match = 100*(it2 - it1)/it1
  * noise at 2f0 and around it: lin 20 MHz steps from 3.5 GHz hit 4.70 and 5.06 GHz exactly
  noise v(nout1) iref1 lin 151 3.5g 6.5g
  setplot previous
  wrdata tn-res-{$lnpin}.txt onoise_spectrum
  set pr = $curplot
  setplot const
  let f = {$pr}.frequency
  let nr = {$pr}.onoise_spectrum
  noise v(nout2) iref2 lin 151 3.5g 6.5g
  setplot previous
  wrdata tn-plain-{$lnpin}.txt onoise_spectrum
  set pp = $curplot
  setplot const
  let np = {$pp}.onoise_spectrum
  let sup = 20*log10(np/nr)
  * least suppression in 4.70-5.06 GHz: indices 60 to 78
  let supmin = 1e3
  let k = 60
  while k <= 78
    if sup[k] < supmin
      let supmin = sup[k]
    end
    let k = k + 1
  end
  * frequency of least resonant-tail noise
  let nmin = 1
  let fres = 0
  let k = 0
  while k < length(nr)
    if nr[k] < nmin
      let nmin = nr[k]
      let fres = f[k]/1e9
    end
    let k = k + 1
  end
  noise v(nout1) iref1 lin 3 0.9meg 1.1meg
  setplot previous
  wrdata tn-lf-{$lnpin}.txt onoise_spectrum
  set p1 = $curplot
  setplot const
  let n1v = {$p1}.onoise_spectrum
  let n1m = n1v[1]*1e12
  * sane ranges, else an ngspice error voids the run
  if (itail < 0.5) or (itail > 5) or (abs(match) > 1) or (supmin > 100) or (supmin < -100) or (fres < 1) or (n1m <= 0) or (n1m > 1e4)
    echo "tail_noise: figure missing or out of range with the ln pin at $lnpin"
    let fails = fails + 1
  end
  echo "itail_ma = $&itail"
  echo "icmatch_pct = $&match"
  echo "info: ln pin $lnpin, plain-tail iref $&mid A, plain-tail ic $&it2 A"
end
if fails > 0
  * deliberate reference to an undefined vector: an ngspice error voids the run (DR-8)
  print tail_noise_check_failed
end
.endc
.end
