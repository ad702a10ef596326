TULVAG model block: admittance of everything on rfout, rfin AC-grounded behind its source
* 1 A AC into rfout: Y = 1 / v(rfout). rfin keeps its 50 ohm source with the EMF at AC
* ground, because a short on rfin itself puts the gain 0.4 to 0.5 dB low: the reverse
* path through M1's gate then sees no source resistance
.include dut.inc
.include fixture.inc
Vs src 0 dc 0
Rs src rfin 50
Iout 0 rfout dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
ac lin 31 2.30e9 2.60e9
wrdata yout_hi.txt v(rfout)
alter vrange dc=0
op
ac lin 31 2.30e9 2.60e9
wrdata yout_lo.txt v(rfout)
.endc
.end
