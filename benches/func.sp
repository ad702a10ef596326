TULVAG func bench: the whole circuit in a transient, enable start-up and a range round trip
* en rises at 20 ns, range falls at 2.15 us and rises at 2.60 us, with a 2.45 GHz tone at
* -40 dBm (EMF peak 6.32 mV) throughout
* the 100 ns gain windows start at 2.00 us (hi1, after the 2 us allowed for the enable) and
* 300 ns after each edge (lo, hi2), so that they hold the settled gain
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
Ren ens en 1k
Vrange rgs 0 pwl(0 {vdd} 2.15u {vdd} 2.1501u 0 2.60u 0 2.6001u {vdd})
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.45e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 3.01u 1.95u 10p
wrdata func.txt v(rfin) v(rfout) v(xdut.cg_on) v(xdut.cg_hi) v(xdut.cg_lo) v(xdut.x)
.endc
.end
