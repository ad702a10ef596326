* Known answer for post_ripple.py on a record written by ngspice's own transient: a 2.448 GHz
* carrier amplitude-modulated at 16 MHz with index @M@, v(rfout) = 0.9 + 0.2 (1 + m cos wm t) cos wc t,
* and a probe node g with 3 mV peak at 16 MHz. Sidebands -20 log10(2 / m) dBc; rip16_g_mv = 3.
* This is a test fixture of the measurement, not a circuit of the IP.
Vc c 0 sin(0 0.2 2.448e9)
Vm m 0 sin(0 1 16e6 0 0 90)
Bam rfout 0 v = 0.9 + v(c) * (1 + @M@ * v(m))
Rout rfout 0 1k
Vg g 0 sin(0.75 3m 16e6 0 0 90)
.tran 1p 290n 0 2p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(rfout) v(g)
.endc
.end
