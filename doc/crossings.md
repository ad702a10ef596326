# Crossings of the ranges

The locked corners move process, supply, temperature and passives together. The
crossings below pair them otherwise, within the specification's ranges, and each block's
shortest bench runs there once, outside CI. The ac bench is the shortest bench of the
whole circuit, so it covers every block at once; the headroom bench gives the saturation
margins of M1 and the cascode units on the schematic. func and toggle run at the two
crossings with the least margin on the ac rows, at the two that the design review names
for the range change (ss at 1.62 V and -40 C with fast passives, ff at 1.62 V and 85 C
with slow passives), and at fs at 1.62 V and -40 C with fast passives, so at three or
four crossings. `make crossings` (tools/crossings.py) reruns them and writes the
table to build/crossings/table.md.

sf and fs take the passives that make the range change hardest: sf, with the highest
vcas on slow nfets, takes slow passives and so the longest make-before-break window; fs,
with the weakest recharge on slow pfets, takes fast passives and so the shortest window.

## Results

Every row that the benches print is met at every crossing; the least ac margin is
1.80 dB (ss_lv_cold_low and fs_lv_cold_low). The gain settles within 60 ns after either
range edge (59.6 ns at ff_lv_hot_high), unit A's gate cg_on stays within 10.6 mV of its
settled level either way (+10.56 mV, toggle at ss_lv_cold_low), and after toggling the
low-range gain is within 0.007 dB of its settled value.

The run below was made on 2026-12-24 by `make crossings` (tools/crossings.py -j 3), with
lna_core from its own extraction with merged fingers (the repaired drawing: M1's gate
fed along both bars, Mb inside M1's row) and lna_casbias, mixer_gm and the parts of
lna.spice as schematic, with the off switched net parked near V(x) and MPON's charge taken
back by MPD (doc/notes/casbias-park-level.md, doc/notes/casbias-cg-on-excursion.md). The
tree was bb6c684 with uncommitted changes to tools/post_iip3.py and
tools/datasheet_tables.py, which the crossings do not run. The run predates the hold of
Mb's gate to s at RF (doc/notes/mirror-source-rectification.md), which moved ac, sp, noise
and ripple at the four locked corners by at most 0.07 dB.

| crossing | process | vdd (V) | temp (C) | res, cap | why | least ac margin (dB) |
|---|---|---|---|---|---|---|
| ff_lv_hot_high | ff | 1.62 | 85 | high | fast and hot at the low supply, slow passives | 1.93 |
| ff_lv_hot_low | ff | 1.62 | 85 | low | fast and hot at the low supply, fast passives | 1.81 |
| ss_lv_cold_low | ss | 1.62 | -40 | low | slow and cold with fast passives | 1.8 |
| ff_hv_cold_high | ff | 1.98 | -40 | high | fast and cold with slow passives | 1.96 |
| sf_lv_cold_high | sf | 1.62 | -40 | high | slow nfet, fast pfet: the highest vcas with the slowest passives | 1.87 |
| fs_lv_cold_low | fs | 1.62 | -40 | low | fast nfet, slow pfet: the weakest recharge with the fastest passives | 1.8 |
| tt_hv_hot | tt | 1.98 | 85 | typical | typical devices and passives, high supply and hot | 1.86 |

func and toggle ran at ss_lv_cold_low, fs_lv_cold_low, ff_lv_hot_high.

### ac

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | sf_lv_cold_high | fs_lv_cold_low | tt_hv_hot |
|---|---|---|---|---|---|---|---|
| vg | 0.7726 | 0.7643 | 0.8764 | 0.8158 | 0.8014 | 0.8875 | 0.7977 |
| vs | 0.004778 | 0.004377 | 0.004383 | 0.005132 | 0.004913 | 0.004336 | 0.00472 |
| vx | 0.407 | 0.4073 | 0.5524 | 0.5128 | 0.4991 | 0.5506 | 0.4594 |
| vout_dc | 1.613 | 1.613 | 1.613 | 1.972 | 1.612 | 1.613 | 1.973 |
| vds_m1_mv | 402.3 | 402.9 | 548 | 507.7 | 494.1 | 546.2 | 454.6 |
| id_m1_ma | 4.859 | 4.443 | 4.458 | 5.224 | 5.009 | 4.408 | 4.794 |
| gain_hi_db | 21.07 | 21.57 | 22.81 | 22.77 | 22.51 | 22.92 | 24.49 |
| gain_lo_db | 9.142 | 9.379 | 10.61 | 10.8 | 10.64 | 10.71 | 12.36 |
| step_db | 11.93 | 12.19 | 12.2 | 11.96 | 11.87 | 12.2 | 12.14 |

Rows as signoff printed them:

- ff_lv_hot_high: row gain_hi, met on the schematic: 21.07251 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_low: row gain_hi, met on the schematic: 21.56688 dB (at least 12) at ff_lv_hot_low
- ss_lv_cold_low: row gain_hi, met on the schematic: 22.80858 dB (at least 12) at ss_lv_cold_low
- ff_hv_cold_high: row gain_hi, met on the schematic: 22.76843 dB (at least 12) at ff_hv_cold_high
- sf_lv_cold_high: row gain_hi, met on the schematic: 22.51078 dB (at least 12) at sf_lv_cold_high
- fs_lv_cold_low: row gain_hi, met on the schematic: 22.91713 dB (at least 12) at fs_lv_cold_low
- tt_hv_hot: row gain_hi, met on the schematic: 24.4939 dB (at least 12) at tt_hv_hot

### headroom

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | sf_lv_cold_high | fs_lv_cold_low | tt_hv_hot |
|---|---|---|---|---|---|---|---|
| hr_m1_mv | 294.3 | 298.6 | 467 | 438.1 | 423.7 | 468.1 | 339.6 |
| hr_a_mv | 1030 | 1036 | 939.7 | 1336 | 986.2 | 945.9 | 1336 |
| hr_c1_mv | 1158 | 1158 | 1036 | 1430 | 1082 | 1039 | 1468 |
| id_m1_ma | 4.76 | 4.353 | 4.567 | 5.095 | 4.795 | 4.611 | 4.794 |
| id_mb_ua | 104.2 | 104.3 | 103.7 | 105.8 | 104 | 103.7 | 105.9 |
| id_mc_ua | 37.29 | 34.49 | 22.65 | 42.46 | 30.72 | 22.3 | 38.95 |

### func

| figure | ff_lv_hot_high | ss_lv_cold_low | fs_lv_cold_low |
|---|---|---|---|
| gain_hi1_db | 20.81 | 22.94 | 23.04 |
| gain_lo_db | 8.923 | 10.73 | 10.84 |
| gain_hi2_db | 20.86 | 22.94 | 23.04 |
| gain_hi_db | 20.81 | 22.94 | 23.04 |
| step_db | 11.89 | 12.21 | 12.2 |
| step_hi1_db | 11.89 | 12.21 | 12.2 |
| step_hi2_db | 11.94 | 12.21 | 12.2 |
| settle_hilo_ns | 59.64 | 48.23 | 46.36 |
| settle_lohi_ns | 55.77 | 47.36 | 46.93 |
| gate_settle_hilo_ns | 33.19 | 35.54 | 31.54 |
| gate_settle_lohi_ns | 31.57 | 54.74 | 31 |
| excursion_xdut_cg_on_e1_mv | 4.064 | -8.663 | 7.224 |
| excursion_xdut_cg_on_e2_mv | 7.175 | 10.53 | 10.04 |
| excursion_xdut_cg_on_mv | 7.175 | 10.53 | 10.04 |

Rows as signoff printed them:

- ff_lv_hot_high: row function_tt, met on the schematic: 20.8109 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row function, met on the schematic: 20.8109 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row function_step_tt, met on the schematic: 11.8876 dB (at least 10, at most 14) at ff_lv_hot_high
- ff_lv_hot_high: row function_step, met on the schematic: 11.8876 dB (at least 10, at most 14) at ff_lv_hot_high
- ff_lv_hot_high: row settle_hilo, met on the schematic: 59.6367 ns (at most 100) at ff_lv_hot_high
- ff_lv_hot_high: row settle_lohi, met on the schematic: 55.7673 ns (at most 100) at ff_lv_hot_high
- ff_lv_hot_high: row cg_on_excursion, met on the schematic: 7.17474 mV (at least -20, at most 20) at ff_lv_hot_high
- ss_lv_cold_low: row function_tt, met on the schematic: 22.9364 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row function, met on the schematic: 22.9364 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row function_step_tt, met on the schematic: 12.2062 dB (at least 10, at most 14) at ss_lv_cold_low
- ss_lv_cold_low: row function_step, met on the schematic: 12.2062 dB (at least 10, at most 14) at ss_lv_cold_low
- ss_lv_cold_low: row settle_hilo, met on the schematic: 48.2327 ns (at most 100) at ss_lv_cold_low
- ss_lv_cold_low: row settle_lohi, met on the schematic: 47.3592 ns (at most 100) at ss_lv_cold_low
- ss_lv_cold_low: row cg_on_excursion, met on the schematic: 10.5297 mV (at least -20, at most 20) at ss_lv_cold_low
- fs_lv_cold_low: row function_tt, met on the schematic: 23.0424 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row function, met on the schematic: 23.0424 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row function_step_tt, met on the schematic: 12.203 dB (at least 10, at most 14) at fs_lv_cold_low
- fs_lv_cold_low: row function_step, met on the schematic: 12.203 dB (at least 10, at most 14) at fs_lv_cold_low
- fs_lv_cold_low: row settle_hilo, met on the schematic: 46.3633 ns (at most 100) at fs_lv_cold_low
- fs_lv_cold_low: row settle_lohi, met on the schematic: 46.9347 ns (at most 100) at fs_lv_cold_low
- fs_lv_cold_low: row cg_on_excursion, met on the schematic: 10.0417 mV (at least -20, at most 20) at fs_lv_cold_low

### toggle

| figure | ff_lv_hot_high | ss_lv_cold_low | fs_lv_cold_low |
|---|---|---|---|
| gain_lo_settled_db | 8.936 | 10.73 | 10.84 |
| gain_lo_toggled_db | 8.929 | 10.72 | 10.83 |
| toggle_error_db | -0.00689 | -0.006859 | -0.006113 |
| settle_toggle_ns | 46.28 | 46.33 | 44.16 |
| excursion_xdut_cg_on_e1_mv | 5.962 | 10.56 | 10.1 |
| excursion_xdut_cg_on_e2_mv | 6.651 | -7.099 | -4.819 |
| excursion_xdut_cg_on_e3_mv | 5.488 | -6.555 | 4.736 |
| excursion_xdut_cg_on_e4_mv | -3.669 | -6.743 | -4.361 |
| excursion_xdut_cg_on_e5_mv | -4.413 | -6.49 | 4.834 |
| excursion_xdut_cg_on_e6_mv | -4.233 | -6.723 | -4.339 |
| excursion_xdut_cg_on_e7_mv | -4.611 | -6.48 | 4.85 |
| excursion_xdut_cg_on_e8_mv | -4.249 | -6.717 | -4.333 |
| excursion_xdut_cg_on_e9_mv | -4.608 | -6.476 | 4.855 |
| excursion_xdut_cg_on_e10_mv | -4.239 | -6.714 | -4.33 |
| excursion_xdut_cg_on_e11_mv | -4.599 | -6.474 | 4.858 |
| excursion_xdut_cg_on_e12_mv | -4.231 | -6.713 | -4.329 |
| excursion_xdut_cg_on_e13_mv | -4.593 | -6.474 | 4.859 |
| excursion_xdut_cg_on_e14_mv | -4.226 | -6.713 | -4.328 |
| excursion_xdut_cg_on_e15_mv | -4.588 | -6.474 | 4.859 |
| excursion_xdut_cg_on_e16_mv | -4.222 | -6.713 | -4.328 |
| excursion_xdut_cg_on_e17_mv | -4.585 | -6.474 | 4.859 |
| excursion_xdut_cg_on_e18_mv | -4.22 | -6.713 | -4.328 |
| excursion_xdut_cg_on_e19_mv | -4.583 | -6.474 | 4.859 |
| excursion_xdut_cg_on_e20_mv | -4.218 | -6.713 | -4.328 |
| excursion_xdut_cg_on_mv | 6.651 | 10.56 | 10.1 |

Rows as signoff printed them:

- ff_lv_hot_high: row cg_on_excursion_toggle, met on the schematic: 6.6508 mV (at least -20, at most 20) at ff_lv_hot_high
- ff_lv_hot_high: row toggle_gain, met on the schematic: -0.00688987 dB (at least -0.1, at most 0.1) at ff_lv_hot_high
- ss_lv_cold_low: row cg_on_excursion_toggle, met on the schematic: 10.5563 mV (at least -20, at most 20) at ss_lv_cold_low
- ss_lv_cold_low: row toggle_gain, met on the schematic: -0.00685925 dB (at least -0.1, at most 0.1) at ss_lv_cold_low
- fs_lv_cold_low: row cg_on_excursion_toggle, met on the schematic: 10.1023 mV (at least -20, at most 20) at fs_lv_cold_low
- fs_lv_cold_low: row toggle_gain, met on the schematic: -0.00611282 dB (at least -0.1, at most 0.1) at fs_lv_cold_low

## Before the fix

With the earlier lna_casbias and the same benches and netlists, func at ss, 1.62 V,
-40 C with fast passives read settle_hilo_ns = 226.6 and dip_xdut_cg_on_mv = 59.4
(the design review read 24.9 mV there on the schematic core with the earlier func
bench). That case is the reason for the fix in doc/notes/casbias-range-settle.md.

Before the repair of X1 in the design review, cg_on rose +46 mV (fs_lv_cold_low) to
+140 mV (ff_cold) in every make-before-break window, while the row read only its dip
(func's edges without the tone, doc/notes/casbias-cg-on-excursion.md).
