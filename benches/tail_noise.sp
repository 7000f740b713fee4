tail_noise: resonant tail against a plain npn13G2 tail at equal current (.op and .noise only)
.include top/coil_emitter.spice
.include top/core_parasitics.spice
.include top/bias_parasitics.spice

* SOURCES
vdd vdd 0 {vdd}
vdg vdg 0 {vdig}

* PINS
* through kit buffers on vdig, levels held for .op and .noise
ven  en_in  0 pwl(0 {vdig} 1u {vdig})
vent ent_in 0 pwl(0 {vdig} 1u {vdig})
vln  ln_in  0 pwl(0 {vdig} 1u {vdig})
xben  en_bias en_in  vdg 0 sg13g2_buf_1
xbent en_tail ent_in vdg 0 sg13g2_buf_1
xbln  ln      ln_in  vdg 0 sg13g2_buf_1

* RESONANT TAIL
* as in the macro; collector at the CS level, 0.6 V, through a 0 V sense source; the CCVS
* (1 V/A) reads the collector noise current as V/rtHz
iref1 vdd iref1 dc 100u ac 1
rref1 vdd iref1 1meg
* VB strap and the units' return line from the drawing's wiring include, as in the macro
xbw1 vb1b vb1 vssr1 0 bias_wires
xb1 iref1 ln en_bias vb1b vbn1 vdd 0 vssr1 bias
xt1 cst1 e1 vb1 en_tail vdd 0 tail
* CS and E straps from the drawing's wiring include, as top/vco.spice places them; its tank
* side idles on VDD, the isolbox reverse biased
xw1 vdd vdd vdd vdd cs1 cst1 e1 el1 0 0 vdd 0 core_wires
xle1 el1 0 coil_emitter
vcs1 csx1 0 0.6
vsense1 csx1 cs1 0
hn1 nout1 0 vsense1 1

* PLAIN TAIL
* one npn13G2 Nx=10, the emitter area of the resonant tail's ten Nx=1 devices, emitter
* grounded, its own bias copy; the bisection below sets its
* IREF so that I_C matches the resonant tail within 1%. Ships as the product's comparison.
iref2 vdd iref2 dc 60u ac 1
rref2 vdd iref2 1meg
xb2 iref2 ln en_bias vb2 vbn2 vdd 0 0 bias
xq2 cs2 vb2 0 0 npn13G2 Nx=10
vcs2 csx2 0 0.6
vsense2 csx2 cs2 0
hn2 nout2 0 vsense2 1

* rshunt 1 Tohm: without it the .op with two bias copies at ss_cold in LP fell back to a
* transient op with C_f not charged
.option method=gear reltol=1e-4 rshunt=1e12

.control
* MODES: LN (3 mA), then LP (1.5 mA); prints itail_ma and icmatch_pct, post_tail_noise the rest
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
  let lo = 10u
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
echo "transients = 0"
if fails > 0
  * deliberate reference to an undefined vector: an ngspice error voids the run (DR-8)
  print tail_noise_check_failed
end
.endc
.end
