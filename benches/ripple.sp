TULVAG ripple bench: high-range sideband under 20 mV peak 16 MHz ripple on vdd
.param rsup=20m
.include ripple.inc
