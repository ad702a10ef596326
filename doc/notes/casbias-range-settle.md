# The low range took 190 to 270 ns to settle after a range change

**Seen.** The func bench, with the settle time taken from the gain (the rfout envelope
within 0.1 dB of the gain 300 to 400 ns after the edge), read 216 ns at tt and 274 ns at
ss_cold after a high-to-low edge on the extracted core, and 194 ns at ss_cold on the
schematic core, against 100 ns allowed. The dip of cg_on read 33 mV at tt and 46 mV at
ss_cold (limit 20 mV). Toggling the range every 50 ns for 1 us left the low-range gain
0.65 dB (tt) and 1.86 dB (ss_cold) under its settled value 100 to 150 ns after the last
edge. The low-to-high edge settled in 28 to 35 ns, because in the high range all four
conducting units drive rfout and their split does not matter.

**Cause.** In the low range the share of M1's current in unit A, and with it the gain,
follows cg_lo - cg_on at about -0.04 dB/mV. cg_lo was switched onto vcas through 600 Ohm,
while cg_on followed vcas through 100 kOhm into 0.68 pF. Each edge took 2.6 pC from the
reservoir (1.94 pF a switched net at tt, made of 3 x 0.50 pF of decap and 3 x 0.14 pF of
unit gate and switch), so vcas fell by 60 to 110 mV. cg_on, dragged by that dip through
Ron, recovered with a time constant near 100 ns. At ss_cold MP2 had 92 mV of Vds against
114 mV of Vdsat, so the stack's own current fell as well.

**Fix** (cells/lna_casbias.spice).
- cg_on is held on its decap only inside the make-before-break window and is tied to
  vcas by a switch (MPON) outside it, so that after the break unit A and the switched
  units sit on one gate voltage. Ron is raised to 400 kOhm so that it does not drag the
  held cg_on into the reservoir's dip.
- The boost (MP3 and 6 x MP0, only in the window) refills 2.6 pC in about 10 ns at tt. A
  4/3-scaled copy of the stack (Dt3, Db3) is switched in with it, so that the extra
  current settles the reservoir at vcas instead of lifting the stack by 45 mV.
- The reservoir is 24 pF, 12 times the measured charge of a switched net.
- The mirror MP0, MP2, MP3 is four times as wide and runs in weak inversion. MP2 now has
  23 mV above Vdsat at ss_cold (69 mV), where it had 22 mV below. Dt is 4/3 as wide, so
  that vcas and V(x) stay where they were (V(x) is 4 mV lower at tt). A first attempt
  widened Dt and Db twice, which put V(x) 50 mV lower. M1's current then fell by 4 %, with
  0.15 dB of gain and 0.06 dB of NF at tt, so that version was dropped.
- The window is made of two RC stages, so that both edges meet one rising and one falling
  RC whatever the inverters' threshold. One stage gave 24 against 31 ns at fs, 1.62 V,
  -40 C with fast passives, and the reservoir was still 20 mV short at the break.
- The pull-downs PDH and PDL are 0.5 um long, so that a falling net takes about 10 ns and
  its kick into cg_on through the core's coupling capacitance is shared with the
  reservoir. The dip at ff_cold fell from 12.8 to about 6 mV. MPON is 8 um wide, so that
  cg_on stays within 2 mV of vcas meanwhile.

**Result** (func and toggle, 2026-12-24, lna_core extracted, the other blocks schematic).
The gain settles in 44.7 / 41.0 ns at tt, 60.2 / 54.5 ns at ss_cold, 57.7 / 56.0 ns at
ss_hot and 34.7 / 30.3 ns at ff_cold (high to low / low to high). The dip of cg_on is at
most 3.5 mV at the corners and 12.5 mV at the crossings (doc/crossings.md). After
toggling, the low-range gain is within 0.01 dB of its settled value everywhere. Power at
tt reads 8.54 mW (8.55 mW before), the high-range sideband reads -62.5 dBc at tt
(-61.9 dBc before), and the gain and NF at tt move by under 0.05 dB.
