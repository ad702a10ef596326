TULVAG blocker bench: a -60 dBm wanted tone at 2.45 GHz beside a -10 dBm blocker at 2.40 GHz, high range
* wanted: EMF peak 632.5 uV, throughout. Blocker: EMF peak 200 mV from 200 to 600 ns, on
* and off at zero crossings (960 whole cycles: the second source cancels the first)
* the same run without the wanted tone follows: the difference of the two outputs is the
* wanted tone's response alone (tools/post_blocker.py)
* reltol 1e-4 and a 2 ps step, so that the two runs' error in the blocker's 1.4 V swing
* stays far under the wanted tone's 5 mV at rfout: the blocker is left 84 dB down in the
* difference (tt)
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vw srcw 0 dc 0 sin(0 632.46u 2.45e9)
Vb1 srcb srcw dc 0 sin(0 200m 2.40e9 200n)
Vb2 src srcb dc 0 sin(0 -200m 2.40e9 600n)
Rs src rfin 50
.save v(srcw) v(src) v(rfout) v(xdut.xcb.vcas) v(xdut.cg_on) v(xdut.g) v(xdut.x)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 2p 800n 0 2p
wrdata blocker.txt v(srcw) v(src) v(rfout) v(xdut.xcb.vcas) v(xdut.cg_on) v(xdut.g) v(xdut.x)
alter @vw[sin] = [ 0 0 2.45e9 ]
tran 2p 800n 0 2p
wrdata blocker_alone.txt v(srcw) v(src) v(rfout)
.endc
.end
