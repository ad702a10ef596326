TULVAG sweep bench: gain and one-port S11 from 1.5 to 3.5 GHz in both ranges (plots)
* For the datasheet's plot (make plots); no row reads it. rfin from a 1 V AC EMF behind
* 50 ohm, rfout loaded by mixer_gm only: gain = v(rfout)/v(rfin), S11 = 2 v(rfin) - 1.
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
set wr_singlescale
set wr_vecnames
op
ac lin 201 1.5e9 3.5e9
wrdata sweep_hi.txt v(rfin) v(rfout)
alter vrange dc=0
op
ac lin 201 1.5e9 3.5e9
wrdata sweep_lo.txt v(rfin) v(rfout)
.endc
.end
