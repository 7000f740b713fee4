wrdata format case: an RC low-pass written as the benches write their tables
* Writes wrdata_tran.dat, wrdata_ac.dat (complex v(out): real and imaginary columns
* under one name) and wrdata_noise.dat (onoise_spectrum in V/rtHz), which
* tests/test_wave.py reads. Plain ngspice devices only; run with ngspice -b.
v1 in 0 dc 0 ac 1 sin(0 1 1e6)
r1 in out 1k
c1 out 0 1n
r2 out 0 10k
.control
set wr_singlescale
set wr_vecnames
tran 20n 300n
wrdata wrdata_tran.dat v(out) v(in)
ac dec 2 1e3 1e6
wrdata wrdata_ac.dat v(out) vm(out)
noise v(out) v1 dec 2 1e3 1e6
setplot noise1
wrdata wrdata_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
