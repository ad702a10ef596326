# The off cascode units stand more than 1.98 V from gate to drain

**Seen.** In the stress bench (extracted core, 2026-12-24), the off units' peak gate-drain
voltage passed the specification's highest supply in each range. In the low range at
-10 dBm, B1..B3 (cg_hi off, drains on rfout) read 2.145 V at tt and 2.275 V at ff_cold
(1.817 V at ss_hot and 1.866 V at ss_cold). In the high range at -22 dBm, C1..C3 (cg_lo
off, drains on vdd) read 1.983 V at ff_cold, against 1.80 V at tt and 1.62 V at both ss
corners. Every other peak of M1 and the units is 1.73 V or less at every corner.

**Cause.** lna_casbias pulls an off net to 0 V (XPDH, XPDL). The off unit's drain then
stands a whole vdd above its gate: rfout with its swing for B1..B3, vdd itself for C1..C3.
At ff_cold vdd alone is 1.98 V, and the carrier reaching cg_lo through the units'
gate-source capacitance takes it 2.6 mV under ground.

**Fix.** Review item P1: the off net is to be parked near V(x), on a level of about 0.45
to 0.55 V that follows the threshold, in lna_casbias. It must park cg_lo in the high
range as well as cg_hi in the low range. It does so through the park switches to vpark
(casbias-park-level.md), and in the sign-off run of the repaired circuit (2026-12-24,
extracted core) the off units' gate-drain peaks read at most 1.73 V (B1..B3, low range at
-10 dBm, ff_cold) and 1.44 V (C1..C3, high range at -22 dBm, ff_cold).
