TULVAG model comparison: the transistors' gain at 2.40 to 2.48 GHz in both ranges
* as the ac bench: 1 V AC EMF behind 50 ohm, rfout loaded by mixer_gm
.include dut.inc
.include fixture.inc
Vs src 0 dc 0 ac 1
Rs src rfin 50
.control
set wr_singlescale
set wr_vecnames
op
ac lin 9 2.40e9 2.48e9
wrdata gain_hi.txt v(rfin) v(rfout)
alter vrange dc=0
op
ac lin 9 2.40e9 2.48e9
wrdata gain_lo.txt v(rfin) v(rfout)
.endc
.end
