# cg_on lagged Vcas after enable and the first high-range window read a 13.3 dB step

**Seen.** In the func bench at tt on the schematic, with cg_on fed from Vcas through
400 kOhm, the step read 13.25 and 13.60 dB, against 11.92 dB in the ac bench. At 1.15 us
after enable cg_on sat 130 mV below Vcas (which equals cg_hi) and reached it only near
1.9 us.

**Cause.** The start-up boost bypasses Ron only until Vcas passes about 0.6 V. From there
cg_on followed through Ron (400 kOhm) into its 0.5 pF decap and the gate of unit A, a time
constant near 0.3 us that began only once Vcas had risen (about 0.8 us). With its gate
lower, unit A carries less than a quarter of M1's current, so the low-range gain falls and
the step grows.

**Fix.** Ron is 100 kOhm (w 0.35, l 107). cg_on then follows Vcas within 2 mV by 1.15 us,
the dip of cg_on on a range change stays about 5 mV (limit 20 mV, R3), and the step reads
11.80 and 11.92 dB in the two windows at tt.
