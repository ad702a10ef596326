# Match and tank: size.py's first cut resonated off the band

**Seen** (sp_hi and ac at tt, schematic, after the MIM fix in
mim-not-multiplying.md): with size.py's first cut (Lg 9.7 nH, Cex 148 fF, Ls 0.377 nH)
the input resonated near 2.50 GHz and S11 reached only -16 dB at the band's low edge;
size.py's tank estimate (0.53 nH with 7.6 pF for 23 dB) assumed a 309 fF output load.

**Cause.** size.py leaves out M1's Cgd (87 fF, about twice that through the Miller
effect with the cascode at x), the wire-load and bottom-plate estimates and Cdc's
series reactance, all of which lower the input's resonance; the tank's load is the
four units' drains, the three idle units' drains, the mixer's input and the
estimates, more than the 309 fF estimate.

**Fix.** Tuned at tt on the sp_hi bench's one-port S11 and gain (a copy of signoff's
own run deck with the values edited, 2.30 to 2.60 GHz): Lg 8.0 nH, Cex 60 fF
(5.5 x 5.5 um), Ls 0.4 nH; Ltank 1.0 nH with Ctank 3.72 pF (two 30.5 x 30.5 um MIMs)
puts the gain's peak at 2.47 GHz with 24.5 dB at 2.45 GHz. Then S11 was -21.7 dB
(high) and -19.7 dB (low) at worst over the band, before the mirror change, and -21.2
and -19.4 dB in the sign-off run. Lg at 8 nH keeps its noise share at 0.27 (R10).
