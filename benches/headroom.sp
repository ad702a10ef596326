TULVAG headroom bench: saturation margins of M1 and a cascode unit, schematic only
* it reads device figures of the schematic's instances, so it runs with --schematic
* (make headroom); no row reads it
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0
Rs src rfin 50
.control
set num_threads=1
op
let hr_m1_mv = 1000*(v(xdut.x) - v(xdut.s) - @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let hr_a_mv = 1000*(v(rfout) - v(xdut.x) - @m.xdut.xcore.xcas.xa.msky130_fd_pr__nfet_01v8[vdsat])
let hr_c1_mv = 1000*(v(vdd) - v(xdut.x) - @m.xdut.xcore.xcas.xc1.msky130_fd_pr__nfet_01v8[vdsat])
let id_m1_ma = 1000*@m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[id]
let id_mc_ua = 1e6*@m.xdut.xcore.xmir.xmc.msky130_fd_pr__nfet_01v8[id]
let id_mb_ua = 1e6*@m.xdut.xcore.xmir.xmb.msky130_fd_pr__nfet_01v8[id]
print hr_m1_mv hr_a_mv hr_c1_mv id_m1_ma id_mb_ua id_mc_ua
.endc
.end
