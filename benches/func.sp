TULVAG func bench: the whole circuit in a transient, enable start-up and a range round trip
* en rises at 20 ns (100 ps edge through 1 kOhm); range high -> low at 2.15 us -> high
* at 2.45 us. A 2.45 GHz tone at -40 dBm (EMF peak 6.32 mV) runs throughout.
* Windows of 100 ns (245 cycles), each after its settle time: hi1 2.00-2.10 us
* (the enable is allowed 2 us), lo 2.30-2.40 us, hi2 2.60-2.70 us (a range change
* is allowed 100 ns). tools/post_func.py
* prints gain_hi_db (the lower of both high windows), step_db, settle_ns for each
* range edge and the least v(cg_on) after the first range change (R3, R7).
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
Ren ens en 1k
Vrange rgs 0 pwl(0 {vdd} 2.15u {vdd} 2.1501u 0 2.45u 0 2.4501u {vdd})
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.45e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2.71u 0 10p
wrdata func.txt v(rfin) v(rfout) v(xdut.cg_on) v(xdut.cg_hi) v(xdut.cg_lo) v(xdut.x)
.endc
.end
