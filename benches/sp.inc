* sp.inc: body of the S-parameter benches sp_hi and sp_lo; the deck sets the
* parameter rlevel (the range pin's level) before including it.
* 1) One-port S11 with rfout loaded only by mixer_gm (second review, case 2): .ac
*    from a 1 V EMF behind 50 ohm; S11 = 2*v(rfin)/1 V - 1, worst over 2.40 to 2.48 GHz.
* 2) Two-port .sp from 0.1 to 10 GHz for the mu-factor: port 1 on rfin, port 2 on
*    rfout through a bench DC block (R9), so that port 2's 50 ohm carries no DC and
*    the bias is the ac bench's. Touchstone from wrs2p, read with scikit-rf.
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {rlevel}
Rrange rgs range 1k
* port 1: the 50 ohm source (EMF 1 V in .ac)
Vp1 src 0 dc 0 ac 1 portnum 1 z0 50
Rwire1 src rfin 1m
* port 2 behind a bench DC block; the block is opened (1 aF) for the one-port run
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
sp lin 199 0.1e9 10e9
wrs2p sp.s2p
.endc
.end
