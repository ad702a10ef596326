TULVAG stress bench: peak voltages across M1 and the cascode units at each range's largest input
* a 2.45 GHz tone at each range's largest stated input: -22 dBm in the high range (EMF peak
* 50.24 mV), where the gain control changes to the low range, and -10 dBm in the low range
* (EMF peak 200 mV), the Bluetooth Low Energy receiver's maximum usable level
* -22 dBm is -10 dBm less the 12 dB step: rfout swings no more at the top of the high range
* (1.40 to 2.18 V at tt) than at the top of the low range (1.43 to 2.16 V), and the high
* range's gain is compressed under 0.1 dB there (0.11 dB at -20 dBm, make compression, tt)
* peaks of |vds|, |vgs|, |vgd| from node voltages (the core is a flat extraction):
* M1 gate g, drain x, source s; A gate cg_on, drain rfout; B1..B3 gate cg_hi, drain rfout;
* C1..C3 gate cg_lo, drain vdd; every unit's source on x; and rfout's highest level
* read over 150 to 250 ns: every peak is within 0.3 mV of its 500 to 600 ns value (tt,
* ss_cold)
* pin_hi and pin_lo are the available powers (dBm) of the two runs, EMF peak
* sqrt(8*50*P); make stress-levels moves them to find each range's largest input
.param pin_hi=-22
.param pin_lo=-10
.param high=1
.param emf={sqrt(8*50*1e-3*pow(10,(high*pin_hi+(1-high)*pin_lo)/10))}
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {high*vdd}
Rrange rgs range 1k
Vs src 0 dc 0 sin(0 {emf} 2.45e9)
Rs src rfin 50
.save v(xdut.x) v(xdut.s) v(xdut.g) v(xdut.cg_on) v(xdut.cg_hi) v(xdut.cg_lo) v(rfout) v(vdd)
.control
set num_threads=1
tran 5p 250n 0 5p
let vds_m1 = abs(v(xdut.x) - v(xdut.s))
let vgs_m1 = abs(v(xdut.g) - v(xdut.s))
let vgd_m1 = abs(v(xdut.g) - v(xdut.x))
let vds_a = abs(v(rfout) - v(xdut.x))
let vgs_a = abs(v(xdut.cg_on) - v(xdut.x))
let vgd_a = abs(v(xdut.cg_on) - v(rfout))
let vds_b = abs(v(rfout) - v(xdut.x))
let vgs_b = abs(v(xdut.cg_hi) - v(xdut.x))
let vgd_b = abs(v(xdut.cg_hi) - v(rfout))
let vds_c = abs(v(vdd) - v(xdut.x))
let vgs_c = abs(v(xdut.cg_lo) - v(xdut.x))
let vgd_c = abs(v(xdut.cg_lo) - v(vdd))
meas tran vds_m1_hi_v max vds_m1 from=150n to=250n
meas tran vgs_m1_hi_v max vgs_m1 from=150n to=250n
meas tran vgd_m1_hi_v max vgd_m1 from=150n to=250n
meas tran vds_a_hi_v max vds_a from=150n to=250n
meas tran vgs_a_hi_v max vgs_a from=150n to=250n
meas tran vgd_a_hi_v max vgd_a from=150n to=250n
meas tran vds_b_hi_v max vds_b from=150n to=250n
meas tran vgs_b_hi_v max vgs_b from=150n to=250n
meas tran vgd_b_hi_v max vgd_b from=150n to=250n
meas tran vds_c_hi_v max vds_c from=150n to=250n
meas tran vgs_c_hi_v max vgs_c from=150n to=250n
meas tran vgd_c_hi_v max vgd_c from=150n to=250n
meas tran rfout_max_hi_v max v(rfout) from=150n to=250n
alterparam high=0
reset
tran 5p 250n 0 5p
let vds_m1 = abs(v(xdut.x) - v(xdut.s))
let vgs_m1 = abs(v(xdut.g) - v(xdut.s))
let vgd_m1 = abs(v(xdut.g) - v(xdut.x))
let vds_a = abs(v(rfout) - v(xdut.x))
let vgs_a = abs(v(xdut.cg_on) - v(xdut.x))
let vgd_a = abs(v(xdut.cg_on) - v(rfout))
let vds_b = abs(v(rfout) - v(xdut.x))
let vgs_b = abs(v(xdut.cg_hi) - v(xdut.x))
let vgd_b = abs(v(xdut.cg_hi) - v(rfout))
let vds_c = abs(v(vdd) - v(xdut.x))
let vgs_c = abs(v(xdut.cg_lo) - v(xdut.x))
let vgd_c = abs(v(xdut.cg_lo) - v(vdd))
meas tran vds_m1_lo_v max vds_m1 from=150n to=250n
meas tran vgs_m1_lo_v max vgs_m1 from=150n to=250n
meas tran vgd_m1_lo_v max vgd_m1 from=150n to=250n
meas tran vds_a_lo_v max vds_a from=150n to=250n
meas tran vgs_a_lo_v max vgs_a from=150n to=250n
meas tran vgd_a_lo_v max vgd_a from=150n to=250n
meas tran vds_b_lo_v max vds_b from=150n to=250n
meas tran vgs_b_lo_v max vgs_b from=150n to=250n
meas tran vgd_b_lo_v max vgd_b from=150n to=250n
meas tran vds_c_lo_v max vds_c from=150n to=250n
meas tran vgs_c_lo_v max vgs_c from=150n to=250n
meas tran vgd_c_lo_v max vgd_c from=150n to=250n
meas tran rfout_max_lo_v max v(rfout) from=150n to=250n
.endc
.end
