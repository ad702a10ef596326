TULVAG model block: supply ripple on the input stage, rfout AC-shorted, high range
* carrier at 2.448 GHz, -40 dBm (EMF peak 6.325 mV); 20 mV peak at 16 MHz on vdd;
* one ripple period (62.5 ns, 16 MHz bins) from 50 ns
.include dut.inc
Vdd vdd 0 dc {vdd} sin({vdd} 20m 16e6)
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.325m 2.448e9)
Rs src rfin 50
Vsh rfout nsh 0
Csh nsh vdd 1u
.control
set wr_singlescale
set wr_vecnames
tran 4p 112.5n 0 4p
linearize v(src) v(vdd) i(vsh)
wrdata ripple.txt v(src) v(vdd) i(vsh)
.endc
.end
