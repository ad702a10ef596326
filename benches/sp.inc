* the deck sets rlevel, the range pin's level, before the include
* S11 comes from a one-port .ac with rfout loaded by mixer_gm alone (S11 = 2*v(rfin)/1 V - 1),
* because port 2's 50 ohm would hide the match; mu, K and |Delta| come from a two-port .sp
* to 30 GHz in 50 MHz steps, which keep 2.45 GHz on the grid (post_sp reads mu to 10 GHz)
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {rlevel}
Rrange rgs range 1k
* port 1: the 50 ohm source (EMF 1 V in .ac)
Vp1 src 0 dc 0 ac 1 portnum 1 z0 50
Rwire1 src rfin 1m
* port 2 behind a bench DC block, so that its 50 ohm carries no DC and the bias is the ac
* bench's; the block is opened (1 aF) for the one-port run
Cblk rfout p2 1u
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
* wrs2p needs the reference resistance as a control-section parameter
.csparam Rbase=50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter cblk c=1e-18
op
let vout_dc = v(rfout)
print vout_dc
ac lin 33 2.40e9 2.48e9
wrdata s11.txt v(rfin)
alter cblk c=1e-6
op
let ip2_ua = 1e6*abs(i(vp2))
let vout_dc_sp = v(rfout)
print ip2_ua vout_dc_sp
sp lin 599 0.1e9 30e9
wrs2p sp.s2p
.endc
.end
