TULVAG ripple_bias bench: the same carrier with 20 mV peak 16 MHz on the bias source alone (R1)
.param rsup=0
.include ripple.inc
.param rbias=20m
