# The bias filter charged the input DC block, and the enable took over 5 us

**Seen.** In the first integration run of the func bench at tt on the schematic, v(f)
reached only 0.45 V of its 0.81 V at 1 us after en rose. Mc sank almost nothing, the
cascode-gate rail stayed at 0.66 V (the start-up boost's level), and the high-range
window at 1.15 us measured a loss instead of a gain.

**Cause.** The planned filter chain Mb -> R1 (100 kOhm) -> f (Cf 2 pF) -> Rf (20 kOhm)
-> g was sized with M1's gate capacitance at g. In the whole circuit g also carries the
input DC block Cdc (10 pF) through Lg, returned to ground by the 50 ohm source. The
chain's slow time constant was then about (R1 + Rf) * Cdc = 1.2 us, so a 1 % settle took
over 5 us against the 2 us allowed for an enable. The mirror's block bench had no Cdc on
g and settled in 1.1 us.

**Fix.** Two filters run from Mb's gate node, ibias (since held apart from Mb's gate by
Rhold, doc/notes/mirror-gate-hold-loop.md). Rf (20 kOhm) goes straight into g, where
Cdc and Cgs make the 0.77 MHz pole (tau 0.21 us), and R1 (100 kOhm) with Cf (2 pF) feeds
Mc's gate f (0.8 MHz, tau 0.2 us). Both poles stay at or below 1 MHz (R1), Rf stays at
20 kOhm (R10), and neither time constant exceeds 0.3 us.
