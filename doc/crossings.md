# Crossings of the ranges

The locked corners move process, supply, temperature and passives together. The
crossings below pair them otherwise, within the specification's ranges, and each block's
shortest bench runs there once, outside CI. The ac bench is the shortest bench of the
whole circuit, so it covers every block at once; the headroom bench gives the saturation
margins of M1 and the cascode units on the schematic. func and toggle run at the two
crossings with the least margin on the ac rows, at the two that the design review names
for the range change (ss at 1.62 V and -40 C with fast passives, ff at 1.62 V and 85 C
with slow passives), and at fs at 1.62 V and -40 C with fast passives. `make crossings` (tools/crossings.py) reruns them and writes the
table to build/crossings/table.md.

sf and fs take the passives that make the range change hardest: sf, with the highest
vcas on slow nfets, takes slow passives and so the longest make-before-break window; fs,
with the weakest recharge on slow pfets, takes fast passives and so the shortest window.

## Results

Every row that the benches print is met at every crossing; the least ac margin is
1.75 dB (ss_lv_cold_low). The gain settles within 60 ns after either range edge (59.6 ns
at ff_lv_hot_high), the dip of cg_on stays at or under 9.7 mV (toggle at
fs_lv_cold_low), and after toggling the low-range gain is within 0.009 dB of its settled
value.

The run below was made on 2026-12-24 by `python3 tools/crossings.py -j 4`, with lna_core
from its own extraction with merged fingers and lna_casbias, mixer_gm and the parts of
lna.spice as schematic, on tree 219db0d: the cascode gates on the reservoir and the
snubber on rfout (doc/notes/cascode-gate-ac-ground.md). The tree's uncommitted changes
were to documents only.

| crossing | process | vdd (V) | temp (C) | res, cap | why | least ac margin (dB) |
|---|---|---|---|---|---|---|
| ff_lv_hot_high | ff | 1.62 | 85 | high | fast and hot at the low supply, slow passives | 1.98 |
| ff_lv_hot_low | ff | 1.62 | 85 | low | fast and hot at the low supply, fast passives | 1.76 |
| ss_lv_cold_low | ss | 1.62 | -40 | low | slow and cold with fast passives | 1.75 |
| ff_hv_cold_high | ff | 1.98 | -40 | high | fast and cold with slow passives | 1.99 |
| sf_lv_cold_high | sf | 1.62 | -40 | high | slow nfet, fast pfet: the highest vcas with the slowest passives | 1.96 |
| fs_lv_cold_low | fs | 1.62 | -40 | low | fast nfet, slow pfet: the weakest recharge with the fastest passives | 1.76 |
| tt_hv_hot | tt | 1.98 | 85 | typical | typical devices and passives, high supply and hot | 1.79 |

func and toggle ran at ss_lv_cold_low, ff_lv_hot_low, ff_lv_hot_high, fs_lv_cold_low.

### ac

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | sf_lv_cold_high | fs_lv_cold_low | tt_hv_hot |
|---|---|---|---|---|---|---|---|
| vg | 0.7672 | 0.7593 | 0.8712 | 0.8099 | 0.7956 | 0.8825 | 0.7922 |
| vs | 0.004101 | 0.003761 | 0.00373 | 0.004345 | 0.004174 | 0.00369 | 0.004045 |
| vx | 0.4115 | 0.4113 | 0.5566 | 0.5176 | 0.5038 | 0.5547 | 0.4639 |
| vout_dc | 1.613 | 1.613 | 1.614 | 1.972 | 1.613 | 1.614 | 1.973 |
| vds_m1_mv | 407.4 | 407.6 | 552.9 | 513.2 | 499.6 | 551 | 459.9 |
| gain_hi_db | 21.34 | 21.88 | 22.96 | 22.97 | 22.74 | 23.06 | 24.75 |
| gain_lo_db | 9.369 | 9.638 | 10.71 | 10.97 | 10.77 | 10.82 | 12.54 |
| step_db | 11.98 | 12.24 | 12.25 | 12.01 | 11.96 | 12.24 | 12.21 |

Rows as signoff printed them:

- ff_lv_hot_high: row gain_hi, met on the schematic: 21.34408 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_low: row gain_hi, met on the schematic: 21.88112 dB (at least 12) at ff_lv_hot_low
- ss_lv_cold_low: row gain_hi, met on the schematic: 22.96149 dB (at least 12) at ss_lv_cold_low
- ff_hv_cold_high: row gain_hi, met on the schematic: 22.97165 dB (at least 12) at ff_hv_cold_high
- sf_lv_cold_high: row gain_hi, met on the schematic: 22.73532 dB (at least 12) at sf_lv_cold_high
- fs_lv_cold_low: row gain_hi, met on the schematic: 23.06059 dB (at least 12) at fs_lv_cold_low
- tt_hv_hot: row gain_hi, met on the schematic: 24.75021 dB (at least 12) at tt_hv_hot

### headroom

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | sf_lv_cold_high | fs_lv_cold_low | tt_hv_hot |
|---|---|---|---|---|---|---|---|
| hr_m1_mv | 301.5 | 305 | 474 | 445.4 | 430.8 | 474.9 | 347 |
| hr_a_mv | 1029 | 1035 | 938.4 | 1335 | 984.8 | 944.6 | 1335 |
| hr_c1_mv | 1153 | 1154 | 1032 | 1426 | 1077 | 1035 | 1464 |
| id_m1_ma | 4.539 | 4.162 | 4.311 | 4.789 | 4.518 | 4.351 | 4.567 |
| id_mc_ua | 37.42 | 34.6 | 22.75 | 42.63 | 30.88 | 22.41 | 39.04 |

### func

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | fs_lv_cold_low |
|---|---|---|---|---|
| gain_hi1_db | 21.1 | 22.01 | 23.1 | 23.2 |
| gain_lo_db | 9.164 | 9.772 | 10.85 | 10.96 |
| gain_hi2_db | 21.14 | 22.01 | 23.1 | 23.2 |
| gain_hi_db | 21.1 | 22.01 | 23.1 | 23.2 |
| step_db | 11.94 | 12.24 | 12.25 | 12.24 |
| step_hi1_db | 11.94 | 12.24 | 12.25 | 12.24 |
| step_hi2_db | 11.97 | 12.24 | 12.25 | 12.24 |
| settle_hilo_ns | 59.62 | 36.09 | 42.89 | 39.02 |
| settle_lohi_ns | 56.4 | 36.36 | 39.51 | 36.62 |
| gate_settle_hilo_ns | 81 | 37.72 | 70.34 | 66.91 |
| gate_settle_lohi_ns | 86.31 | 38.96 | 69.63 | 63.79 |
| min_xdut_cg_on_v | 1.271 | 1.264 | 1.521 | 1.532 |
| dip_xdut_cg_on_mv | -3.949e-06 | 0.1108 | 7.052 | 7.315 |

Rows as signoff printed them:

- ff_lv_hot_high: row function_tt, met on the schematic: 21.103 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row function, met on the schematic: 21.103 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row function_step_tt, met on the schematic: 11.9387 dB (at least 10, at most 14) at ff_lv_hot_high
- ff_lv_hot_high: row function_step, met on the schematic: 11.9387 dB (at least 10, at most 14) at ff_lv_hot_high
- ff_lv_hot_high: row settle_hilo, met on the schematic: 59.6204 ns (at most 100) at ff_lv_hot_high
- ff_lv_hot_high: row settle_lohi, met on the schematic: 56.4041 ns (at most 100) at ff_lv_hot_high
- ff_lv_hot_high: row cg_on_dip, met on the schematic: -3.9489e-06 mV (at least -20, at most 20) at ff_lv_hot_high
- ff_lv_hot_low: row function_tt, met on the schematic: 22.0073 dB (at least 12) at ff_lv_hot_low
- ff_lv_hot_low: row function, met on the schematic: 22.0073 dB (at least 12) at ff_lv_hot_low
- ff_lv_hot_low: row function_step_tt, met on the schematic: 12.236 dB (at least 10, at most 14) at ff_lv_hot_low
- ff_lv_hot_low: row function_step, met on the schematic: 12.236 dB (at least 10, at most 14) at ff_lv_hot_low
- ff_lv_hot_low: row settle_hilo, met on the schematic: 36.0939 ns (at most 100) at ff_lv_hot_low
- ff_lv_hot_low: row settle_lohi, met on the schematic: 36.3633 ns (at most 100) at ff_lv_hot_low
- ff_lv_hot_low: row cg_on_dip, met on the schematic: 0.110844 mV (at least -20, at most 20) at ff_lv_hot_low
- ss_lv_cold_low: row function_tt, met on the schematic: 23.1038 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row function, met on the schematic: 23.1038 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row function_step_tt, met on the schematic: 12.2504 dB (at least 10, at most 14) at ss_lv_cold_low
- ss_lv_cold_low: row function_step, met on the schematic: 12.2504 dB (at least 10, at most 14) at ss_lv_cold_low
- ss_lv_cold_low: row settle_hilo, met on the schematic: 42.8939 ns (at most 100) at ss_lv_cold_low
- ss_lv_cold_low: row settle_lohi, met on the schematic: 39.5143 ns (at most 100) at ss_lv_cold_low
- ss_lv_cold_low: row cg_on_dip, met on the schematic: 7.05218 mV (at least -20, at most 20) at ss_lv_cold_low
- fs_lv_cold_low: row function_tt, met on the schematic: 23.1997 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row function, met on the schematic: 23.1997 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row function_step_tt, met on the schematic: 12.2397 dB (at least 10, at most 14) at fs_lv_cold_low
- fs_lv_cold_low: row function_step, met on the schematic: 12.2397 dB (at least 10, at most 14) at fs_lv_cold_low
- fs_lv_cold_low: row settle_hilo, met on the schematic: 39.0245 ns (at most 100) at fs_lv_cold_low
- fs_lv_cold_low: row settle_lohi, met on the schematic: 36.6245 ns (at most 100) at fs_lv_cold_low
- fs_lv_cold_low: row cg_on_dip, met on the schematic: 7.31548 mV (at least -20, at most 20) at fs_lv_cold_low

### toggle

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | fs_lv_cold_low |
|---|---|---|---|---|
| gain_lo_settled_db | 9.174 | 9.772 | 10.85 | 10.96 |
| gain_lo_toggled_db | 9.165 | 9.763 | 10.85 | 10.95 |
| toggle_error_db | -0.008281 | -0.008657 | -0.006567 | -0.005024 |
| settle_toggle_ns | 46.44 | 34.6 | 40.97 | 36.75 |
| min_xdut_cg_on_v | 1.273 | 1.263 | 1.52 | 1.53 |
| dip_xdut_cg_on_mv | 0.02614 | 0.5678 | 7.477 | 9.721 |

Rows as signoff printed them:

- ff_lv_hot_high: row toggle_gain, met on the schematic: -0.00828059 dB (at least -0.1, at most 0.1) at ff_lv_hot_high
- ff_lv_hot_low: row toggle_gain, met on the schematic: -0.00865732 dB (at least -0.1, at most 0.1) at ff_lv_hot_low
- ss_lv_cold_low: row toggle_gain, met on the schematic: -0.00656733 dB (at least -0.1, at most 0.1) at ss_lv_cold_low
- fs_lv_cold_low: row toggle_gain, met on the schematic: -0.00502374 dB (at least -0.1, at most 0.1) at fs_lv_cold_low

## Before the fix

With the earlier lna_casbias and the same benches and netlists, func at ss, 1.62 V,
-40 C with fast passives read settle_hilo_ns = 226.6 and dip_xdut_cg_on_mv = 59.4
(the design review read 24.9 mV there on the schematic core with the earlier func
bench). That case is the reason for the fix in doc/notes/casbias-range-settle.md.
