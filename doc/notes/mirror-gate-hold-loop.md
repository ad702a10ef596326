# A 20 kOhm gate hold peaked the mirror loop

**Seen.** With Mb's gate held to s by 20 kOhm from ibias and 0.29 pF to s (the first
sizing of the fix in doc/notes/mirror-source-rectification.md), a 1 uA AC current into
ibias (scratch bench, lna_core extracted) met 3.21 kOhm at 63 MHz against 0.93 kOhm at
1 MHz at tt; 3.84 kOhm at 53 MHz at ss_hot, 3.55 kOhm at 60 MHz at ss_cold, 2.61 kOhm at
75 MHz at ff_cold. With the gate on ibias the same bench falls from 1 kOhm at every
frequency, with no peak. The bias source's 16 MHz ripple then reached g 2 dB stronger:
ripple_bias at tt read -71.57 dBc against -73.18 dBc before the hold.

**Cause.** Rhold and Chold are inside the mirror loop (ibias, Mb's gate, Mb's drain
current back into ibias). Their 27 MHz pole sat below the loop's crossover, about
gm_b / C(ibias) = 1.08 mS / 1 pF, 170 MHz, so the loop's phase margin was small.

**Fix.** The held fraction of v(s) across Mb's gate is about f_pole / 2.45 GHz however
R and C are split, so the pole went above the crossover: Rhold res_high_po w 0.69 l 3.2,
2.03 kOhm at tt (op), with the same 12 um MIM, 270 MHz. 11 % of v(s) is left across the
gate, and the compression is as with 20 kOhm (4.879 against 4.890 dB at -5 dBm, low
range, tt, extracted). The same bench reads no peak at any corner, and ripple_bias at tt
reads -73.62 dBc.
