# The mu rows measured the output's loss, not stability

**Seen.** The review of the repaired core read the sp benches to 30 GHz. The least mu of
both ranges sat at the end of its 0.1 to 10 GHz sweep (1.0017 high and 1.0024 low at tt),
and there it equalled 1/|S22| within 1e-4, because S12 S21 is about 1e-6. Towards 30 GHz
mu fell steadily to 1.0007. Moving Ls by 0.5 nH or the mixer load by 30 % changed it by
less than 1e-4, so the rows followed the loss of the output network and would not have
seen a loop that gains.

**Cause.** For a nearly unilateral amplifier mu reduces to 1/|S22|, which stays just above
1 for any lossy passive output. The rows stop at 10 GHz, where the cascode, the snubber and
the tank's capacitance still set S22, and say nothing about the feedback paths (Cgd of the
units, the gate and source inductors) that matter above it.

**Fix.** The sp benches sweep 0.1 to 30 GHz in 50 MHz steps. post_sp reads mu over
0.1 to 10 GHz, as the specification's rows stand, and Rollett's K and |Delta| over the
whole sweep. Rows of the project's own hold K >= 1 and |Delta| < 1 in both ranges
(k_hi, k_lo, delta_hi, delta_lo; the bound is written max = 1, as the locked mu rows write
mu > 1 as min = 1). At the four locked corners (`signoff sim signoff/lna.toml
sp_hi sp_lo`, extracted core) the least K is 4.86 high range and 33.4 low range, both at
ff_cold (7.7 and 7.6 GHz), and the greatest |Delta| is 0.99947, at 30 GHz at ss_hot, where
both ports reflect almost wholly.
