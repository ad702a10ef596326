# The first high-range window read a 13.3 dB step: cg_on lagged Vcas after enable

**Seen** (func bench at tt, schematic): with cg_on fed from Vcas through 400 kOhm, the
step read 13.25 and 13.60 dB (ac bench: 11.92 dB). At 1.15 us after enable, cg_on sat
130 mV below Vcas (= cg_hi) and only reached it near 1.9 us.

**Cause.** The start-up boost bypasses Ron only until Vcas passes about 0.6 V; from
there cg_on followed through Ron (400 kOhm) into its 0.5 pF decap plus unit A's gate,
a time constant near 0.3 us that only began once Vcas had risen (about 0.8 us). A lower
gate on unit A gives it less than a quarter of M1's current, so the low-range gain
falls and the step grows.

**Fix.** Ron = 100 kOhm (w 0.35, l 107): cg_on follows Vcas within 2 mV by 1.15 us; the
dip of cg_on on a range change stays about 5 mV (limit 20 mV, R3); step 11.80 and
11.92 dB in the two windows at tt.
