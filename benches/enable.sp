TULVAG enable bench: supply current with en low, then start-up of the gain after en rises
* high range. The first run holds en low with no input: the LNA's own vdd pin current is
* Vdd's less the mixer's (Vmix) and less the whole bench reference's (Vbref), and the
* reference current is the probe's (Vref) into the ibias pin, both averaged over 20 to 100 ns.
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
.save v(rfin) v(rfout) v(vdd) i(vdd) i(vmix) i(vbref) i(vref)
.save v(xdut.g) v(xdut.xcore.xmir_f) v(xdut.xcore.xmir_nbg) v(xdut.ibias_core)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 100n
let ipin = -i(vdd) - i(vmix) + i(vbref)
let iref = i(vref)
meas tran i_pin_off_a avg ipin from=20n to=100n
meas tran i_ref_off_a avg iref from=20n to=100n
let i_pin_off_na = 1e9*i_pin_off_a
let i_ref_off_na = 1e9*i_ref_off_a
print i_pin_off_na i_ref_off_na
tran 10p 3.01u 180n 10p
wrdata enable.txt v(rfin) v(rfout)
* start-up: M1's current, in the high range all through the tank's series resistance as
* in the ac bench, and the bias nodes, each averaged over 20 ns (49 carrier periods) in a
* window that slides from en's edge; the peaks against the settled values at 2.90 us
linearize v(vdd) v(rfout) v(xdut.g) v(xdut.xcore.xmir_f) v(xdut.xcore.xmir_nbg) v(xdut.ibias_core)
let rtank = @r.xdut.xlt.r1[resistance]
let id_m1 = (v(vdd) - v(rfout))/rtank
let n = length(id_m1)
let first = 2000
let span = 2000
let top = n - 1
let last = n - 1 - span
let id_w = (integ(id_m1)[$&span,$&top] - integ(id_m1)[0,$&last])/20n
let g_w = (integ(v(xdut.g))[$&span,$&top] - integ(v(xdut.g))[0,$&last])/20n
let f_w = (integ(v(xdut.xcore.xmir_f))[$&span,$&top] - integ(v(xdut.xcore.xmir_f))[0,$&last])/20n
let nbg_w = (integ(v(xdut.xcore.xmir_nbg))[$&span,$&top] - integ(v(xdut.xcore.xmir_nbg))[0,$&last])/20n
let bias_w = (integ(v(xdut.ibias_core))[$&span,$&top] - integ(v(xdut.ibias_core))[0,$&last])/20n
let settled = 272000
let id_m1_settled_ma = 1000*id_w[settled]
let id_m1_peak_ratio = maximum(id_w[$&first,$&settled])/id_w[settled]
let g_peak_mv = 1000*(maximum(g_w[$&first,$&settled]) - g_w[settled])
let f_peak_mv = 1000*(maximum(f_w[$&first,$&settled]) - f_w[settled])
let nbg_peak_mv = 1000*(maximum(nbg_w[$&first,$&settled]) - nbg_w[settled])
let bias_peak_mv = 1000*(maximum(bias_w[$&first,$&settled]) - bias_w[settled])
* the charge that the pin's capacitance brings to the core's ibias as the switch closes,
* unaveraged
let bias_spike_mv = 1000*(maximum(v(xdut.ibias_core)[$&first,$&settled]) - bias_w[settled])
print id_m1_settled_ma id_m1_peak_ratio g_peak_mv f_peak_mv nbg_peak_mv bias_peak_mv bias_spike_mv
.endc
.end
