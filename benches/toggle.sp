TULVAG toggle bench: the range toggled every 50 ns for 1 us, then the low-range gain
* enabled from the operating point in the low range, 20 edges from 250 ns to 1.20 us with
* the last one to the low range, and a 2.45 GHz tone at -40 dBm (EMF peak 6.32 mV)
* the gain 100 to 150 ns after the last edge is compared with the settled gain at 100 to 200 ns
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 pwl(0 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0
+ 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd}
+ 500n {vdd} 500.1n 0 550n 0 550.1n {vdd} 600n {vdd} 600.1n 0
+ 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0 750n 0 750.1n {vdd}
+ 800n {vdd} 800.1n 0 850n 0 850.1n {vdd} 900n {vdd} 900.1n 0
+ 950n 0 950.1n {vdd} 1000n {vdd} 1000.1n 0 1050n 0 1050.1n {vdd}
+ 1100n {vdd} 1100.1n 0 1150n 0 1150.1n {vdd} 1200n {vdd} 1200.1n 0)
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.45e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.51u 50n 10p
wrdata toggle.txt v(rfin) v(rfout) v(xdut.cg_on) v(xdut.cg_lo)
.endc
.end
