* the deck sets rlevel, the range pin's level, before the include
* two tones of -44, -40 and -36 dBm available each (EMF peak sqrt(8*50*P) = 3.9905, 6.3246
* and 10.024 mV), in the small-signal region: post_iip3 reads IIP3 at the upper level of the
* highest pair where IM3 rises 3.0 +- 0.1 dB/dB. Above -36 dBm the terms past the third
* order bend IM3 (2.91 dB/dB from -33 to -30 dBm, low range, tt)
* reltol 1e-4: at the default the IM3 tone at -24 dBm read 0.36 dB high
* 400 ns of start-up: the settling after the tones start leaves a floor that falls about
* 3 dB every 100 ns and scales with the level as IM3 does; it stands 24.8 dB or more under
* the IM3 tone at every level and corner from 400 ns, and the figures move by under 0.01 dB
* and 0.001 dB/dB from the 400 ns to the 600 ns window. The 100 ns window has 10 MHz bins,
* on which 2.39, 2.43, 2.47 and 2.51 GHz fall
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {rlevel}
Rrange rgs range 1k
Vs1 src1 0 dc 0 sin(0 3.9905m 2.43e9)
Vs2 src src1 dc 0 sin(0 3.9905m 2.47e9)
Rs src rfin 50
.save v(rfin) v(rfout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_m44.txt v(rfin) v(rfout)
alter @vs1[sin] = [ 0 6.3246m 2.43e9 ]
alter @vs2[sin] = [ 0 6.3246m 2.47e9 ]
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_m40.txt v(rfin) v(rfout)
alter @vs1[sin] = [ 0 10.024m 2.43e9 ]
alter @vs2[sin] = [ 0 10.024m 2.47e9 ]
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_m36.txt v(rfin) v(rfout)
.endc
.end
