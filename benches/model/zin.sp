TULVAG model block: input impedance at rfin in both ranges
* a 1 V AC EMF behind 50 ohm, rfout loaded by mixer_gm: Zin = 50 v / (1 - v)
.include dut.inc
.include fixture.inc
Vs src 0 dc 0 ac 1
Rs src rfin 50
.control
set wr_singlescale
set wr_vecnames
op
ac lin 21 2.35e9 2.55e9
wrdata zin_hi.txt v(rfin)
alter vrange dc=0
op
ac lin 21 2.35e9 2.55e9
wrdata zin_lo.txt v(rfin)
.endc
.end
