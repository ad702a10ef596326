# The off switched net parked near V(x): the first park switches left it falling for 60 ns

**Why parked.** The off units B1..B3 (low range) had cg_hi at 0 V and their drains on
rfout. That put 1.978 V from gate to drain at ff_cold with no input, against the 1.98 V
that a stress row will hold (design review P1). lna_casbias now parks the off net on
vpark, a level near V(x). vpark comes from a diode DK (nfet, a unit's length 0.3 um,
256 um wide, 16 nA/um) fed with 4.3 uA by MPK, a two-finger copy of MP0, and it is held
by 1 pF of MIM. It tracks V(x) within -19 mV (tt) and +21 mV (ff_cold). The pull-downs
PDH and PDL are now switches to vpark, and the make-before-break order is unchanged.

**Seen.** With the pull-downs kept at L = 0.5 um, W = 1 um and only their source moved
to vpark, the falling net at tt took 60 ns to reach 1.0 V and 100 ns to come within
55 mV of vpark (func's edges without the tone, extracted core). Before, it had reached
0.06 V in 20 ns. At W = 3 um, at fs_lv_cold_low the net was still at 1.27 V 25 ns after
the break and at 0.81 V after 65 ns. An off unit conducts until its gate is under about
V(x) + Vt, 1.1 V there.

**Cause.** The switch's source now sits on vpark, 0.4 to 0.57 V above vss, and its
body effect adds about 0.15 V to its threshold. At 1.62 V and -40 C the switch had
0.2 to 0.3 V of overdrive, against 1.1 V when its source was on vss. The diode also
limits the fall. It sinks the falling net's 2.3 pC only by rising in weak inversion, and
vpark rose 94 mV at fs_lv_cold_low and 179 mV at tt.

**Fix.** PDH and PDL are 8 um wide (two 4 um fingers, L = 0.5 um). At the slowest
crossing the net now passes V(x) + 0.5 V 26 ns after the break (5 to 7 ns at tt and
ff_cold) and comes within 50 mV of vpark in 53 ns. vpark's rise stays at 90 to 180 mV;
at that level an off unit has under 0.2 V of Vgs, several tenths under its threshold.
CK is MIM, not a MOS capacitor, because near the threshold a MOS capacitor gives a
quarter to four tenths of Cox (design review P5).

**Result** (func and toggle, lna_core extracted, lna_casbias and mixer_gm schematic;
ac with 3 mismatch samples; supply current from func's edges without the tone). The
off net is at the same level in both ranges. Vgd is the off units' gate-drain voltage
with no input: v(rfout) - v(cg_hi) in the low range and vdd - v(cg_lo) in the high
range. The settle times are the gain's within 0.1 dB, high to low and low to high.

| corner | off net (V) | Vgd low / high range (V) | settle (ns) | cg_on excursion (mV) | step, func / ac (dB) |
|---|---|---|---|---|---|
| tt | 0.476 | 1.322 / 1.324 | 45.3 / 44.2 | +4.6 | 12.18 / 12.17 to 12.23 |
| ss_hot | 0.423 | 1.195 / 1.198 | 63.0 / 60.6 | +8.0 | 11.89 / 11.91 to 11.94 |
| ss_cold | 0.557 | 1.061 / 1.063 | 69.9 / 70.8 | +8.3 | 11.95 / 11.95 to 12.00 |
| ff_cold | 0.539 | 1.439 / 1.441 | 33.8 / 32.9 | -4.4 | 12.27 / 12.23 to 12.31 |
| ss_lv_cold_low | 0.555 | 1.063 / 1.065 | 48.0 / 47.7 | +10.5 | 12.26 / - |
| ff_lv_hot_high | 0.398 | 1.220 / 1.222 | 59.6 / 55.8 | +6.9 | 11.90 / - |
| ff_lv_hot_low | 0.395 | 1.224 / 1.225 | 37.4 / 35.8 | +7.7 | 12.24 / - |
| fs_lv_cold_low | 0.572 | 1.046 / 1.048 | 46.1 / 47.4 | +10.0 | 12.25 / - |

Before, Vgd was vdd itself: 1.978 / 1.980 V at ff_cold. The toggle error is -0.004 to
-0.011 dB at every corner and crossing. ss_cold settles 4 to 10 ns later than the 66 ns
of the release run. With Dt3 and Db3 at 2 x Dt and Db (casbias-cg-on-excursion.md), the
window's boost no longer lifts vcas above its settled level, so at the slow cold corner
vcas approaches it from below.

lna_casbias's own current (without icas, the mirror's copy of I_REF that MP0 passes to
Mc) is 93.0 uA before and 97.3 uA after at tt, within the 0.1 mA budget. MPK adds
4.3 uA, and the pin reads 126.5 and 130.8 uA. At ss_hot it is 84.6 and 88.5 uA, at
ss_cold 62.5 and 65.7 uA, and at ff_cold 101.8 and 106.6 uA; ff_cold was over
0.1 mA before.
