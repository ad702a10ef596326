# The drawn gate net detuned the input match

**Seen.** With the extracted core in place of its schematic and the schematic's match
(Lg 8.0 nH, Cex 60 fF), the high-range S11 rose from -21.2 to -10.5 dB at tt and the gain
fell by 3 dB. The runs were `signoff sim signoff/lna.toml BENCH --corner tt --samples 0`
on a copy of the cells with only Lg and Cex changed (build/tune, not kept), with the final
lna_casbias and the merged extraction.

| tt | schematic (Lg 8.0 nH, Cex 60 fF) | extracted, before | extracted, after (Lg 7.1 nH, Cex 12.5 fF) |
|---|---|---|---|
| s11_hi (dB) | -21.24 | -10.53 | -17.19 |
| s11_lo (dB) | -19.36 | -11.26 | -16.97 |
| nf_hi (dB) | 2.14 | 2.71 | 2.46 |
| gain_hi (dB) | 24.46 | 21.29 | 23.80 |
| step, no mismatch (dB) | 11.93 | 11.55 | 11.59 |

The schematic column comes from the whole sign-off run of 2026-12-23 (schematic).

**Cause.** The extracted gate net carries 148.8 fF of wiring: 53.9 fF to s, which adds to
Cgs and so acts as Cex does, 61.2 fF to vss, 29.4 fF to x and under 1 fF to anything else
(nothing to out). lna.spice had estimated 25 fF on g, all of it to vss. The extra Cgs
lowered Re(Zin) = gm Ls / Cgs_total and moved the input's resonance below the band.

**Fix.** Cex comes down to 12.5 fF (2.5 x 2.5 um), so that the drawn g-s capacitance
takes its place, and Lg at 7.1 nH recentres the resonance. Both lie outside the core.
The tank (Ltank 1.0 nH, Ctank 3.72 pF) was left as it was, in spite of the 125 fF that
the drawn cascode adds to rfout. With Lg 7.0 nH and Cex 18 fF, Ctank of 3.60, 3.72, 3.84
and 3.97 pF gave 23.6, 23.7, 23.3 and 22.4 dB (tuning runs at tt, made while
lna_casbias was being repaired), so 3.72 pF still sits at the peak. Lg at 7.1 nH keeps
its noise share within its line.
