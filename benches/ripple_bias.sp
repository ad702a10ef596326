TULVAG ripple_bias bench: the same carrier with 20 mV peak 16 MHz on the bias source alone
.param rsup=0
.include ripple.inc
.param rbias=20m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 650n 399n 5p
linearize v(rfout) v(xdut.g) v(xdut.xcore.xmir_f) v(xdut.x) v(xdut.cg_on)
wrdata ripple.txt v(rfout) v(xdut.g) v(xdut.xcore.xmir_f) v(xdut.x) v(xdut.cg_on)
.endc
.end
