* Known answer for post_sp.py (one-port): 1 V AC EMF behind 50 ohm into rfin; the test puts
* the load's element lines in place of the marker below. S11 = 2 v(rfin) - 1:
* 100 ohm: v = 2/3, S11 = 1/3, -9.54 dB; 50 ohm: S11 = 0.
Vsrc in 0 dc 0 ac 1
Rsrc in rfin 50
@LOAD@
.ac lin 81 2.40e9 2.48e9
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata s11.txt v(rfin)
.endc
.end
