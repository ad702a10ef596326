TULVAG enable bench: supply current with en low, then start-up of the gain after en rises
* high range. The first run holds en low with no input: the LNA's own vdd pin current is
* Vdd's less the mixer's (Vmix) and less the reference's (Vbref), averaged over 20 to 100 ns.
* The currents are subtracted before the average: a meas result keeps 7 digits, 1 nA of
* the supply's 1.6 mA
* the second run starts the same way, a 2.45 GHz tone at -40 dBm (EMF peak 6.32 mV) from
* 150 ns and en rising at 200 ns; the record starts at 180 ns
* settled gain 2.70 to 2.80 us after en (post_func's window settled), and the drift from
* the window 300 ns earlier is printed beside it
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 6.3246m 2.45e9 150n)
Rs src rfin 50
.save v(rfin) v(rfout) i(vdd) i(vmix) i(vbref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 100n
let ipin = -i(vdd) - i(vmix) + i(vbref)
let iref = -i(vbref)
meas tran i_pin_off_a avg ipin from=20n to=100n
meas tran i_ref_off_a avg iref from=20n to=100n
let i_pin_off_na = 1e9*i_pin_off_a
let i_ref_off_ua = 1e6*i_ref_off_a
print i_pin_off_na i_ref_off_ua
tran 10p 3.01u 180n 10p
wrdata enable.txt v(rfin) v(rfout)
.endc
.end
