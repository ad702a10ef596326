TULVAG iip3 bench: low-range two-tone IIP3, tones at 2.43 and 2.47 GHz
* Two tones of -30 dBm each, power available from the 50 ohm source: EMF peak
* sqrt(8*50*1e-6) = 20 mV each. 300 ns of start-up (the slow settling after the tones start
* leaves a leakage floor of -70 to -78 dBc before 200 ns), then a 100 ns window (10 MHz
* bins: 2.39, 2.43, 2.47 and 2.51 GHz fall on exact bins). tools/post_iip3.py.
* a second run at -33 dBm each (EMF peak 14.16 mV) gives the IM3 slope printed beside
* the figure: a slope away from 3 dB/dB means the -30 dBm reading sits off the cubic law
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 0
Rrange rgs range 1k
Vs1 src1 0 dc 0 sin(0 20m 2.43e9)
Vs2 src src1 dc 0 sin(0 20m 2.47e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 400n 299n 2p
linearize v(rfin) v(rfout)
wrdata iip3.txt v(rfin) v(rfout)
alter @vs1[sin] = [ 0 14.159m 2.43e9 ]
alter @vs2[sin] = [ 0 14.159m 2.47e9 ]
tran 2p 400n 299n 2p
linearize v(rfin) v(rfout)
wrdata iip3_33.txt v(rfin) v(rfout)
.endc
.end
