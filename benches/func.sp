TULVAG func bench: the whole circuit in a transient, enable start-up and a range round trip
* en rises at 20 ns (100 ps edge through 1 kOhm); range high -> low at 1.30 us -> high
* at 1.60 us. A 2.45 GHz tone at -40 dBm (EMF peak 6.32 mV) runs throughout.
* Windows of 100 ns (245 cycles), each after its settle time: hi1 1.15-1.25 us
* (after enable start-up), lo 1.45-1.55 us, hi2 1.75-1.85 us. tools/post_func.py
* prints gain_hi_db (the lower of both high windows), step_db, settle_ns for each
* range edge and the least v(cg_on) after the first range change (R3, R7).
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
Ren ens en 1k
Vrange rgs 0 pwl(0 {vdd} 1.3u {vdd} 1.3001u 0 1.6u 0 1.6001u {vdd})
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.45e9)
Rs src rfin 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.86u 0 10p
wrdata func.txt v(rfin) v(rfout) v(xdut.cg_on) v(xdut.cg_hi) v(xdut.cg_lo) v(xdut.x)
.endc
.end
