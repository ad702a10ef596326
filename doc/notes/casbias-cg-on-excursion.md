# cg_on rose 50 to 140 mV in every make-before-break window while its row read 0 mV

**Seen.** The row cg_on_dip read post_func's `--min`, the least value of cg_on after
2.10 us against its value there, and it printed 0.00 mV at every corner. The new figure
`--excursion` takes the largest departure either way from the settled level after each
edge, through the same 4-cycle mean. On the same run it read +98.8 mV after the
high-to-low edge and +119.3 mV after the low-to-high edge (func at tt, extracted core,
tree 8fa20e5). Over the corners and crossings, on func's edges without the tone, it ran
from +46 mV (fs_lv_cold_low) to +140 mV (ff_cold). cg_on stayed up for the whole window
(about 34 ns at tt), so the mean did not hide it.

**Cause.** The window opened MPON, and cg_on then floated on about 1.3 pF (CON, unit A's
gate, MPON's and RON's ends). Three charges hit it:
- MPON's channel charge as it opened, about 95 fC at tt. wbb took 2 ns to rise, and near
  cut-off MPON's resistance let the charge stay on cg_on rather than return to vcas.
- The rising net's kick through the core's coupling: 19 fF from cg_lo and 32 fF from
  cg_hi, 1.34 V swing. This is why the low-to-high edge read higher.
- x rising with vcas during the window, through unit A's Cgs: a few mV.

Parking the off net near V(x) (casbias-park-level.md) cut the swing of the rising net
to 0.93 V. It brought the figure only to +93 and +106 mV at tt (+123 mV at ff_cold).

**Attempts** (func's edges without the tone, extracted core, every corner and crossing
unless named):
1. The brief's half-width dummy: 128 um pfet, source and drain on cg_on, gate on wb.
   Within the window cg_on held at -13 to +8 mV at tt. But wb rose before wbb fell, so
   the dummy released its charge into a still-floating cg_on at the window's end, and
   the figure read +125 and +128 mV at tt. At ff_cold the dummy formed its channel
   while MPON was still on, and cg_on sat at +44 to +52 mV through the window. Rejected.
2. A dummy driven after MPON had opened: gate on INV(wbb), wbb's inverter 4x, and the
   boost switch SW3 moved to the same late signal. The figure read 9.5 mV at tt.
   Enlarging CON (2 and 4 times, on its own +67 and +47 mV at tt) gave -17.4 to +11.4 mV
   over the corners (dummy 112 um, CON x4) and -12.3 to +9.6 mV (120 um, x6).
   MPON's channel charge reached cg_on 0.3 ns before the dummy acted, a spike of +21 to
   +29 mV raw and +6 to +10 mV through the mean. The late dummy then overcompensated by
   2 to 13 mV, the most at fs_lv_cold_low. Neither a slower wbb (1.5x, 2x) nor moving
   the inverter's threshold changed the spike. Kept as the fallback, not used.
   The same run showed that with the parked net taking less charge, Dt3 and Db3 at 4/3
   ended the window with vcas 19 mV high at tt. cg_on, tied to vcas after the break,
   followed it. At 2 x Dt and Db, vcas ends the window within 5 mV of its settled level.
3. Kept: the dummy's gate is a buffer of wb (wd) with a strong pull-down and a weak
   pull-up. It falls while wbb rises, so the dummy forms its channel during MPON's
   opening and takes the charge back as it arrives, and no spike is left. It rises in
   a few ns, after MPON has closed. With W = 112 um the plateau was +4 to +14 mV
   (under-compensated, part of the dummy's charge came from vcas through the still
   conducting MPON). With 160 um and CON at 3.9 pF it was -8.7 to +10.5 mV. Of the other
   changes of attempt 2, wbb's inverter is kept at 2x: at 1x the figure read up to
   +24.7 mV (fs_lv_cold_low), because MPON was then still open when the rising net began.
   Halving hb's and lb's pull-downs made no difference and was dropped. SW3 stays on
   wb: on wd, which rises late, the boost ran past the window and lifted vcas 9 to 14 mV
   after the break.

**Fix** (cells/lna_casbias.spice). XWIP/XWIN 3.36/1.68 um; XG1, XG2 (wd = buffer of
wb, 0.42 um pull-up, 1.68 um pull-down); XMPD, 160 um pfet with source and drain on cg_on;
CON eight 0.49 pF units (3.9 pF); Dt3, Db3 2 x Dt, Db. The rows now read the excursion:
cg_on_excursion (func) and cg_on_excursion_toggle (toggle, over 20 edges at 50 ns),
both -20 to +20 mV.

**Result** (func and toggle, lna_core extracted, lna_casbias and mixer_gm schematic):

| corner | func, hi-lo / lo-hi (mV) | toggle, worst of 20 edges (mV) |
|---|---|---|
| tt | -3.8 / +4.6 | -6.9 |
| ss_hot | +5.2 / +8.0 | +10.0 |
| ss_cold | -5.8 / +8.3 | +7.9 |
| ff_cold | -4.4 / -4.0 | -7.6 |
| ss_lv_cold_low | -8.6 / +10.5 | +10.6 |
| ff_lv_hot_high | +4.2 / +6.9 | +6.9 |
| ff_lv_hot_low | +5.1 / +7.7 | +7.7 |
| fs_lv_cold_low | +7.2 / +10.0 | +10.1 |

The ac step moved by under 0.02 dB with CON eight times larger (12.204 to 12.224 dB at
tt on its own), and the gain settling is in casbias-park-level.md. The residual follows
the core's coupling of cg_lo and cg_hi to cg_on, so a redrawn core changes it.
