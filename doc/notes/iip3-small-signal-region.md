# The IIP3 row was read where IM3 bends

**Seen.** The review of the repaired core found the row iip3_lo read at -30 dBm, +0.37 dBm
at tt, from a pair of levels whose IM3 rose 2.91 dB/dB. The band of 3.0 +- 0.1 dB/dB let
that pair through. From -45 to -33 dBm IM3 rose 3.00 +- 0.01 dB/dB and IIP3 was
+0.24 dBm, so the row was 0.13 dB optimistic. The high range's IIP3 (about -2.3 dBm at tt)
was published nowhere.

**Cause.** The bench ran -36, -33 and -30 dBm and post_iip3 took the highest pair within
0.1 dB/dB of the cubic law, so it read at the top of the span, where the terms past the
third order already bend IM3.

**Fix.** The two-tone bench (benches/iip3.inc) runs -44, -40 and -36 dBm, and post_iip3
took the highest adjacent pair within 3.00 +- 0.03 dB/dB. The low range (iip3) and the
high range (iip3_hi, with a row of the project's own at -24 dBm) are separate benches,
so that they run side by side. At tt (`signoff sim signoff/lna.toml iip3 iip3_hi --corner
tt`, extracted core) the low range reads +0.24 dBm at -36 dBm (slope 3.001 from -40 dBm)
and the high range -2.37 dBm at -36 dBm (slope 3.029).

The settling floor that post_iip3 reads on the empty bins stands 23.7 dB (low range, tt,
-44 dBm) to 39 dB under the IM3 tone from 400 ns on. It falls about 3 dB every 100 ns,
and moving the window from 400 to 600 ns changed no IIP3 by more than 0.02 dB and no
slope by more than 0.001 dB/dB at tt, ss_hot, ss_cold and ff_cold, so the window stays at
400 ns.

The transient's own accuracy is the tighter limit. At ss_cold the same three levels were
run at reltol 1e-4, 1e-5, 1e-6 (vntol 1 nV) and 1e-7 (vntol 0.1 nV), 2 ps steps. The low
range's IIP3 at -36 dBm read -1.100, -1.099 and -1.015 dBm (1e-4 to 1e-6), and the high
range's -1.62, -1.53, -1.64 and -1.42 dBm. The slopes of the 4 dB pairs moved with them,
by up to 0.06 dB/dB in the high range (2.95 to 3.04 from -44 to -40 dBm). This scatter
does not shrink with the tolerance, so it is not Newton's convergence; the time step
(2 ps) was not varied. The band of 0.03 dB/dB is therefore about the resolution of these
runs: at reltol 1e-4 every locked corner gives a qualifying pair, but the high range's
pair at tt (3.029) passes by 0.001 and at ss_hot only the pair from -44 to -40 dBm
qualifies. The IIP3 figures are good to about +- 0.1 dB (low range) and +- 0.15 dB (high
range), against margins of 11 and 21 dB to their rows.

**Second failure and fix.** With the reference switch and the pfet bench reference in, the
whole sign-off run refused the row iip3_lo at ff_cold: its slopes were 3.031 from -44 to
-40 dBm and 3.032 from -40 to -36 dBm, both outside 3.00 +- 0.03 by the transient's own
scatter. The band went back to 3.0 +- 0.1 dB/dB. It now only refuses a pair that bends,
while the levels themselves (-44 to -36 dBm, 3 dB or more under the -33 dBm where the
review found IM3 still rising 3.00 +- 0.01 dB/dB) keep the reading in the small-signal
region. The row is read at -36 dBm wherever the top pair qualifies.
