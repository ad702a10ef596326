# The first replica resistor of mixer_gm gave twice the current

**Seen.** A scratch deck (mix_tt) at tt, 1.8 V and 27 C ran the first cut with RR as
res_high_po w = 1, l = 18. MR carried 133 uA and MG 3.6 mA, against an aim of 1.5 to
2 mA, and the supply drew 3.8 mA.

**Cause.** RR was sized for about 55 uA with l/w as if 325 Ohm/sq gave it about 17 kOhm,
but l = 18 um gives only about 6 kOhm.

**Fix.** RR has l = 52 um (about 17 kOhm). MG then carries 1.68 mA and the supply draws
1.75 mA at tt.
