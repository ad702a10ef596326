# The disabled pin current came out in steps of about 1 nA

**Seen.** The first cut of the enable bench averaged Vdd's, the mixer's and the
reference's currents with three meas lines and subtracted the results. The LNA's pin
current with en low read 5.1, 8.6, 0.4 and 6.1 nA at tt, ss_hot, ss_cold and ff_cold.
ss_cold's 0.4 nA came out as 3.9999999984e-01, a difference of rounded numbers.

**Cause.** ngspice keeps a meas result to the 7 digits it prints. For Vdd's 1.070 mA at
ss_cold that is 1 nA, the size of the figure being read.

**Fix.** The deck subtracts the vectors, -i(vdd) - i(vmix) + i(vbref), and then averages
once. The pin current now reads 4.86, 9.01, 0.85 and 5.83 nA (enable bench, extracted
core).
