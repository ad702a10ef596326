# mixer_gm: first replica resistor gave twice the current

What was run: a scratch deck (mix_tt) (tt, 1.8 V, 27 C), first cut with RR = res_high_po w = 1, l = 18.

Failure: MR carried 133 uA and MG 3.6 mA (aim 1.5 to 2 mA); supply 3.8 mA.

Cause: RR was sized for ~55 uA with l/w as if 325 Ohm/sq gave it ~17 kOhm, but l = 18 um is only
~6 kOhm.

Fix: RR l = 52 um (~17 kOhm): MG 1.68 mA, supply 1.75 mA at tt.
