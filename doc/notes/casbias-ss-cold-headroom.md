# At ss_cold the reservoir's current sources in lna_casbias lost headroom

**Seen.** A scratch deck (func_ss_cold) ran the cell as it then stood at ss with res and
cap high, 1.62 V and -40 C. Vcas = 1.49 V left 0.13 V across MP2 and MP3 (pfet,
L = 0.5 um) on the 1.62 V supply. Both left saturation, lna_casbias drew 64 uA instead of
about 85 uA, and the reservoir recharged more slowly. cg_on settled to 5 mV in 119 ns
(high to low) and 143 ns (low to high), against a limit of 100 ns, and the enable took
1.91 us (limit 2 us). At ff_cold cg_on settled in 93 ns (low to high), close to the limit.

**Cause.** Vcas follows the nfet thresholds upward at the slow cold corner. V(x) is
0.53 V there, more than the 0.23 V that M1 needs, so the stack sits close to vdd.

**Proposed fix.** V(x) is to be lowered at ss_cold, by a bottom element with less
threshold spread than Db or by a lower current density in Dt, and MP2 and MP3 are to be
widened for a smaller Vdsat. func is then to be run again at all four corners.

## In the whole circuit, after integration
The whole sign-off run of 2026-12-23 (func bench, schematic) had Ron lowered to 100 kOhm
(casbias-cg-on-startup.md) and the mirror's Rf fed from Mb's gate node
(mirror-startup-cdc.md). At ss_cold the gates settle in 58 ns (high to low) and 66 ns
(low to high), inside 100 ns, and cg_on stands within 0.2 mV of Vcas at 2.0 us after
enable. The headroom itself is unchanged. Vcas is 1.527 V at ss_cold, so MP2 keeps under
0.1 V on 1.62 V. The 16 MHz ripple at x is highest there (1.41 mV against 0.45 to 0.66 mV
at the other corners), and the sideband still reads -62.5 dBc. The fix above, a lower V(x)
at the cold corner, stayed open.

## Fixed with the range-change repair (2026-12-24)
MP0, MP2 and MP3 are four times wider (weak inversion, Vdsat 69 mV at ss_cold) and the
stack's upper diode is 4/3 wider, so that vcas stays where it was. MP2 has 92 mV of Vds
against 69 mV of Vdsat at ss_cold (doc/notes/casbias-range-settle.md).
