TULVAG iip3 bench: low-range two-tone IIP3, tones at 2.43 and 2.47 GHz, three levels
* two tones of -36, -33 and -30 dBm available each (EMF peak sqrt(8*50*P) = 10.024, 14.159
* and 20.000 mV); post_iip3 reads the row's IIP3 at the upper level of the highest pair
* where IM3 rises 3.0 +- 0.1 dB/dB. At ss_hot it rose 2.98, 2.96, 2.88 and 2.79 dB/dB
* from -36 to -24 dBm in 3 dB steps, so -27 dBm sat off the cubic law
* reltol 1e-4: at the default the IM3 tone at -24 dBm read 0.36 dB higher and the slope
* from -30 to -27 dBm 0.05 dB/dB steeper; at -30 dBm and below the two agree
* 400 ns of start-up, because the settling after the tones start leaves a floor that falls
* about 3 dB every 100 ns, in dBc as the IM3 tone: 25.5 dB under the IM3 tone at every
* level at 400 ns (ss_hot); the 100 ns window has 10 MHz bins, on which 2.39, 2.43, 2.47
* and 2.51 GHz fall
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 0
Rrange rgs range 1k
Vs1 src1 0 dc 0 sin(0 10.024m 2.43e9)
Vs2 src src1 dc 0 sin(0 10.024m 2.47e9)
Rs src rfin 50
.save v(rfin) v(rfout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_m36.txt v(rfin) v(rfout)
alter @vs1[sin] = [ 0 14.159m 2.43e9 ]
alter @vs2[sin] = [ 0 14.159m 2.47e9 ]
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_m33.txt v(rfin) v(rfout)
alter @vs1[sin] = [ 0 20.000m 2.43e9 ]
alter @vs2[sin] = [ 0 20.000m 2.47e9 ]
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_m30.txt v(rfin) v(rfout)
.endc
.end
