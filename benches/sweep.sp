TULVAG sweep bench: gain, one-port S11 and NF against frequency in both ranges (plots)
* For the datasheet's plots (make plots); no row reads it. rfin from a 1 V AC EMF behind
* 50 ohm, rfout loaded by mixer_gm only: gain = v(rfout)/v(rfin), S11 = 2 v(rfin) - 1.
* NF as in the noise bench: Sparse solver (KLU breaks .noise in this ngspice) and a
* noiseless source resistor, so F = 1 + inoise^2/(4 k 290 K 50 ohm).
.options sparse
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high range
op
let ibias_v = v(ibias)
let rfout_v = v(rfout)
print ibias_v rfout_v
ac lin 201 1.5e9 3.5e9
wrdata sweep_hi.txt v(rfin) v(rfout)
noise v(rfout) vs lin 91 2.0e9 2.9e9
setplot noise1
wrdata noise_hi.txt inoise_spectrum onoise_spectrum

* low range
alter vrange dc=0
op
ac lin 201 1.5e9 3.5e9
wrdata sweep_lo.txt v(rfin) v(rfout)
* each noise run makes two plots, the spectrum and then the integral, so the low
* range's spectrum is noise3
noise v(rfout) vs lin 91 2.0e9 2.9e9
setplot noise3
wrdata noise_lo.txt inoise_spectrum onoise_spectrum
.endc
.end
