# size.py's first cut of the match and tank resonated off the band

**Seen.** In sp_hi and ac at tt on the schematic, after the MIM fix in
mim-mult-not-multiplying.md, size.py's first cut (Lg 9.7 nH, Cex 148 fF, Ls 0.377 nH)
made the input resonate near 2.50 GHz, and S11 reached only -16 dB at the band's low
edge. size.py's tank estimate (0.53 nH with 7.6 pF for 23 dB) assumed a 309 fF output
load.

**Cause.** size.py leaves out M1's Cgd (87 fF, about twice that through the Miller effect
with the cascode at x), the wire-load and bottom-plate estimates and Cdc's series
reactance, all of which lower the input's resonance. The tank's load is the four units'
drains, the three idle units' drains, the mixer's input and the estimates, which is more
than the 309 fF estimate.

**Fix.** The match and tank were tuned at tt on the sp_hi bench's one-port S11 and gain,
in a copy of signoff's own run deck with the values edited, from 2.30 to 2.60 GHz. The
result is Lg 8.0 nH, Cex 60 fF (5.5 x 5.5 um) and Ls 0.4 nH, with Ltank 1.0 nH and
Ctank 3.72 pF (two 30.5 x 30.5 um MIMs), which puts the gain's peak at 2.47 GHz with
24.5 dB at 2.45 GHz. S11 was then -21.7 dB (high) and -19.7 dB (low) at worst over the
band before the mirror change, and -21.2 and -19.4 dB in the sign-off run. Lg at 8 nH
keeps its noise share at 0.27 (R10).
