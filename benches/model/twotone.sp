TULVAG model block: two tones into the input stage, rfout AC-shorted, high range
* -27 dBm each (EMF peak 28.251 mV) at 2.43 and 2.47 GHz; the stage settles within
* 50 ns with the output shorted, then a 100 ns window (10 MHz bins)
.include dut.inc
.include fixture.inc
Vs1 src1 0 dc 0 sin(0 28.251m 2.43e9)
Vs2 src src1 dc 0 sin(0 28.251m 2.47e9)
Rs src rfin 50
Vsh rfout nsh 0
Csh nsh vdd 1u
.control
set wr_singlescale
set wr_vecnames
tran 4p 150n 0 4p
linearize v(src) i(vsh)
wrdata twotone.txt v(src) i(vsh)
.endc
.end
