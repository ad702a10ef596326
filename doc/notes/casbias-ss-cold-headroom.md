# casbias: at ss_cold the reservoir's current sources lose headroom (open)

What was run: a scratch deck (func_ss_cold) (ss, res and cap high, 1.62 V, -40 C), with the cell as
handed back.

Failure: Vcas = 1.49 V leaves 0.13 V across MP2 and MP3 (pfet, L = 0.5 um) on a 1.62 V supply; they
leave saturation, casbias draws 64 uA instead of ~85 uA, and the reservoir recharges more slowly:
cg_on settles to 5 mV in 119 ns (hi->lo) and 143 ns (lo->hi), limit 100 ns; the enable takes
1.91 us (limit 2 us). At ff_cold cg_on settles in 93 ns (lo->hi), close to the limit.

Cause: Vcas follows the nfet thresholds upward at the slow cold corner (V(x) = 0.53 V there, more
than the 0.23 V that M1 needs), so the stack sits close to vdd.

Fix (not yet done): lower V(x) at ss_cold (a bottom element with less threshold spread than Db, or a
lower density in Dt), and widen MP2/MP3 for a smaller Vdsat; rerun func at all four corners.

## In the whole circuit, after integration
Run: the whole sign-off run of 2026-12-23 (func bench, schematic), with Ron lowered to
100 kOhm (casbias-cg-on-startup.md) and the mirror's Rf fed from Mb's gate node
(mirror-startup-cdc.md). At ss_cold the gates settle in 58 ns (hi->lo) and 66 ns (lo->hi),
inside 100 ns, and cg_on stands within 0.2 mV of Vcas at 2.0 us after enable. The headroom
itself is unchanged: Vcas is 1.527 V at ss_cold, so MP2 keeps under 0.1 V on 1.62 V; the
16 MHz ripple at x is highest there (1.41 mV against 0.45 to 0.66 mV at the other corners;
sideband still -62.5 dBc). The fix above (a lower V(x) at the cold corner) stays open.

## Fixed with the range-change repair (2026-12-24)
MP0, MP2 and MP3 are four times wider (weak inversion, Vdsat 69 mV at ss_cold) and the
stack's upper diode 4/3 wider, so that vcas stays where it was: MP2 has 92 mV of Vds
against 69 mV of Vdsat at ss_cold (doc/notes/casbias-range-settle.md).
