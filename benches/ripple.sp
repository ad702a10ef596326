TULVAG ripple bench: high-range sideband under 20 mV peak 16 MHz ripple on vdd
* the low range follows for the datasheet (sideband_lo_dbc); the row is the high range's
.param rsup=20m
.include ripple.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 650n 399n 5p
linearize v(rfout) v(xdut.g) v(xdut.xcore.xmir_f) v(xdut.x) v(xdut.cg_on)
wrdata ripple.txt v(rfout) v(xdut.g) v(xdut.xcore.xmir_f) v(xdut.x) v(xdut.cg_on)
alter vrange dc=0
tran 5p 650n 399n 5p
linearize v(rfout)
wrdata ripple_lo.txt v(rfout)
.endc
.end
