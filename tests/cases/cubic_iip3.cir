* Known answer for post_iip3.py on a record written by ngspice's own transient: two tones of
* -30 dBm available each (EMF 20 mV, amplitude 10 mV at the matched rfin) into a memoryless
* cubic rfout = a1 v(rfin) + a3 v(rfin)^3, a1 = 4, a3 = -(4/3) a1 / (2 * 50 * 1 mW * 10^(IIP3/10)).
* The test replaces @A3@; IIP3 = 10 log10((4/3) |a1 / a3| / (2 * 50 ohm) / 1 mW).
* This is a test fixture of the measurement, not a circuit of the IP.
Vsrc in 0 dc 0 sin(0 20m 2.43e9) 
Vsrc2 in2 in dc 0 sin(0 20m 2.47e9)
Rsrc in2 rfin 50
Rload rfin 0 50
Bcubic rfout 0 v = 4 * v(rfin) + (@A3@) * v(rfin) * v(rfin) * v(rfin)
Rout rfout 0 1k
.tran 1p 130n 0 2p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(rfin) v(rfout)
.endc
.end
