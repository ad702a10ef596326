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
(doc/records/stress-levels.md). In its run of 2026-12-25 (extracted core), the peaks at
ff, 1.98 V and 85 C at the rows' levels were 1.76 to 1.77 V for A's drain-source (high
range) and 1.79 to 1.81 V for B's gate-drain (low range). The least largest input was
-18.6 dBm in the high range and -7.2 dBm in the low range, both at tt, 1.98 V and 85 C,
so every corner and crossing holds the rows' -22 and -10 dBm with 2.8 dB or more to spare.
The high range held at -10 dBm at ff, 1.98 V and 85 C puts 2.45 V across unit A and takes
rfout to 2.99 V; the gain control must leave the high range before about -18.6 dBm.
