# The stress margin was thin off the locked corners

**Seen.** The review of the repaired core ran the stress bench at ff, 1.98 V and 85 C,
which no locked corner holds. Unit A's drain-source peak read 1.86 V (high range,
-22 dBm) and B's gate-drain peak 1.90 V (low range, -10 dBm) against 1.98 V, while the
locked corners gave at most 1.73 V. With the high range left at -10 dBm, A's drain-source
peak reached 2.75 V and rfout 3.36 V.

**Cause.** Fast devices at the high supply and the high temperature give the most gain and
the highest rfout, and the crossings run held neither the stress bench nor that crossing.
The stress rows say nothing about how far above their two levels the ranges stay within
1.98 V.

**Fix.** `make crossings` runs the stress bench at every crossing, with ff, 1.98 V and
85 C added with fast and with slow passives (ff_hv_hot_low, ff_hv_hot_high). The stress
bench takes its levels as parameters (pin_hi, pin_lo), and `make stress-levels` bisects
each range's largest input within the stress rows at every locked corner and crossing
(doc/records/stress-levels.md). In its run of 2026-12-25 on the
circuit of the second repairs (extracted core with M1's body network, the reference
switch, 35 min at -j 4), the least largest input was -18.1 dBm in the high range and
-7.0 dBm in the low range, both at tt, 1.98 V and 85 C, so every corner and crossing holds
the rows' -22 and -10 dBm with 3.0 dB or more to spare. At ff, 1.98 V and 85 C the largest
inputs are -16.0 and -15.6 dBm (high range) and -3.7 and -2.0 dBm (low range). The high
range held at -10 dBm there puts 2.42 V across unit A and takes rfout to 2.96 V; the gain
control must leave the high range before -18 dBm. An earlier run of the same target, on
the circuit before the reference switch and the body network, read -18.6 and -7.2 dBm.
