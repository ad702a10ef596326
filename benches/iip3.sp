TULVAG iip3 bench: low-range two-tone IIP3, tones at 2.43 and 2.47 GHz
* two tones of -27 dBm available each (EMF peak sqrt(8*50*2e-6) = 28.25 mV), because at
* -30 dBm the IM3 tone came within 20 dB of the measurement floor at ss_hot and ss_cold
* (doc/notes/iip3-level.md)
* 400 ns of start-up, because the settling after the tones start leaves a floor of -74 dBc
* at 300 ns and about -77 dBc at 400 ns at ss_hot; the 100 ns window has 10 MHz bins, on
* which 2.39, 2.43, 2.47 and 2.51 GHz fall
* the second run at -24 dBm each (EMF peak 39.91 mV) gives the IM3 slope, which sits away
* from 3 dB/dB when the reading is off the cubic law
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 0
Rrange rgs range 1k
Vs1 src1 0 dc 0 sin(0 28.251m 2.43e9)
Vs2 src src1 dc 0 sin(0 28.251m 2.47e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3.txt v(rfin) v(rfout)
alter @vs1[sin] = [ 0 39.905m 2.43e9 ]
alter @vs2[sin] = [ 0 39.905m 2.47e9 ]
tran 2p 500n 399n 2p
linearize v(rfin) v(rfout)
wrdata iip3_24.txt v(rfin) v(rfout)
.endc
.end
