TULVAG ac bench: gain at 2.45 GHz in both ranges, loaded by mixer_gm
* gain is 20*log10|v(rfout)/v(rfin)| with rfin the IP's input pin
* nodes only: the extracted core is flat, so M1's vdsat is read by the headroom bench
.include dut.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
Vs src 0 dc 0 ac 1
Rs src rfin 50
.control
set num_threads=1
op
let vx = v(xdut.x)
let vs = v(xdut.s)
let vg = v(xdut.g)
let vout_dc = v(rfout)
let vds_m1_mv = 1000*(v(xdut.x) - v(xdut.s))
print vg vs vx vout_dc vds_m1_mv
* the reference switch's drop, the compliance that it leaves to the radio's source, and
* the reference current from the bench's probe
let switch_drop_mv = 1000*(v(ibias) - v(xdut.ibias_core))
let compliance_v = v(vdd) - v(ibias)
let i_ref_ua = 1e6*i(vref)
print switch_drop_mv compliance_v i_ref_ua
* M1's current from node voltages: in the high range it all reaches vdd through the tank's
* series resistance (the C units are off, mixer_gm's gate and the snubber take no DC)
let id_m1_ma = 1000*(v(vdd) - v(rfout))/@r.xdut.xlt.r1[resistance]
print id_m1_ma
ac lin 9 2.40e9 2.48e9
let ghi = db(v(rfout)/v(rfin))
meas ac gain_hi_db find ghi at=2.45e9
meas ac gain_hi_min_db min ghi
set ghi_keep = "$&gain_hi_db"
alter vrange dc=0
op
ac lin 9 2.40e9 2.48e9
let glo = db(v(rfout)/v(rfin))
meas ac gain_lo_db find glo at=2.45e9
let step_db = $ghi_keep - gain_lo_db
print step_db
.endc
.end
