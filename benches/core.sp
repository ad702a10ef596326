TULVAG core bench: the gain step through lna_core with its real neighbours
* lna_core sits inside the whole amplifier of dut.inc, so that its cascode gates see
* lna_casbias and its decaps rather than bench sources, and rfout sees the tank and mixer_gm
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
ac lin 3 2.44e9 2.46e9
let ghi = db(v(rfout)/v(rfin))
meas ac gain_hi_db find ghi at=2.45e9
set ghi_keep = "$&gain_hi_db"
alter vrange dc=0
op
ac lin 3 2.44e9 2.46e9
let glo = db(v(rfout)/v(rfin))
meas ac gain_lo_db find glo at=2.45e9
let step_db = $ghi_keep - gain_lo_db
print step_db
.endc
.end
