# Crossings of the ranges

The locked corners move process, supply, temperature and passives together. The
crossings below pair them otherwise, within the specification's ranges, and each block's
shortest bench runs there once, outside CI. The ac bench is the shortest bench of the
whole circuit, so it covers every block at once, and it prints the reference switch's
drop and the compliance left to the radio's source; the headroom bench gives the
saturation margins of M1 and the cascode units on the schematic; the stress bench gives
the peak voltages across M1 and the cascode units at each range's largest input. func
and toggle run at the two crossings with the least margin on the ac rows, at the two that
the design review names for the range change (ss at 1.62 V and -40 C with fast passives,
ff at 1.62 V and 85 C with slow passives), and at sf at 1.62 V and -40 C with fast
passives. `make crossings` (tools/crossings.py) reruns them and writes the table to
build/crossings/table.md.

In this kit's combined models sf has the fast nfet and the slow pfet, and fs the reverse
(doc/notes/crossings-sf-fs.md). Both run with both sets of passives at 1.62 V and -40 C:
fs with slow passives has the highest vcas and the longest make-before-break window, sf
with fast passives the weakest recharge and the shortest window, and sf with slow
passives the reference switch's largest drop. The hot fast crossings at the high supply
(ff, 1.98 V, 85 C, both passives) hold the largest swings across the devices.

## Results

Every row that the benches print is met at every crossing. The least ac margin is
1.79 dB (ss_lv_cold_low and fs_lv_cold_low). The gain settles within 60 ns after either
range edge (59.7 ns at ff_lv_hot_high), unit A's gate cg_on stays within 11.7 mV of its
settled level either way (-11.70 mV, toggle at sf_lv_cold_low), and after toggling the
low-range gain is within 0.008 dB of its settled value. The reference switch drops at
most 74.5 mV (sf_lv_cold_high; row 150 mV) and leaves the radio's source at least
0.677 V of compliance (ss_lv_cold_low). The largest stress peak is 1.865 V, the gate-drain
voltage of the off units B1..B3 in the low range at -10 dBm at tt, 1.98 V, 85 C; at ff,
1.98 V, 85 C unit A's drain-source voltage reads 1.75 V in the high range at -22 dBm and
B's gate-drain 1.80 V in the low range, all under the 1.98 V of the stress rows.

The run below was made on 2026-12-25 by `make crossings` (tools/crossings.py -j 3), with
lna_core from its own extraction with merged fingers and M1's body through the drawn
48.55 ohm, the reference switch at the ibias pin, and lna_casbias, mixer_gm and the parts
of lna.spice as schematic. The tree was 53e83c4, with edits of the review table uncommitted.

Crossings run of 2026-12-25 (lna_core extracted, the other blocks schematic; headroom always on the schematic), by tools/crossings.py on tree 53e83c4-dirty.

| crossing | process | vdd (V) | temp (C) | res, cap | why | least ac margin (dB) |
|---|---|---|---|---|---|---|
| ff_lv_hot_high | ff | 1.62 | 85 | high | fast and hot at the low supply, slow passives | 1.94 |
| ff_lv_hot_low | ff | 1.62 | 85 | low | fast and hot at the low supply, fast passives | 1.81 |
| ss_lv_cold_low | ss | 1.62 | -40 | low | slow and cold with fast passives | 1.79 |
| ff_hv_cold_high | ff | 1.98 | -40 | high | fast and cold with slow passives | 1.97 |
| fs_lv_cold_high | fs | 1.62 | -40 | high | slow nfet, fast pfet: the highest vcas with the slowest passives | 2 |
| fs_lv_cold_low | fs | 1.62 | -40 | low | slow nfet, fast pfet, fast passives | 1.79 |
| sf_lv_cold_low | sf | 1.62 | -40 | low | fast nfet, slow pfet: the weakest recharge with the fastest passives | 1.81 |
| sf_lv_cold_high | sf | 1.62 | -40 | high | fast nfet, slow pfet, slow passives: the reference switch's largest drop | 1.87 |
| tt_hv_hot | tt | 1.98 | 85 | typical | typical devices and passives, high supply and hot | 1.85 |
| ff_hv_hot_low | ff | 1.98 | 85 | low | fast and hot at the high supply, fast passives: the largest swings across the devices | 1.8 |
| ff_hv_hot_high | ff | 1.98 | 85 | high | fast and hot at the high supply, slow passives | 1.96 |

func and toggle ran at fs_lv_cold_low, ss_lv_cold_low, ff_lv_hot_high, sf_lv_cold_low.

### ac

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | fs_lv_cold_high | fs_lv_cold_low | sf_lv_cold_low | sf_lv_cold_high | tt_hv_hot | ff_hv_hot_low | ff_hv_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vg | 0.7673 | 0.7595 | 0.8716 | 0.8101 | 0.8889 | 0.883 | 0.7896 | 0.7958 | 0.7921 | 0.7609 | 0.7688 |
| vs | 0.004519 | 0.004154 | 0.004121 | 0.004779 | 0.004408 | 0.00409 | 0.004234 | 0.004584 | 0.004451 | 0.004317 | 0.004698 |
| vx | 0.4072 | 0.4073 | 0.553 | 0.5134 | 0.5503 | 0.5514 | 0.4996 | 0.4994 | 0.4595 | 0.4337 | 0.4335 |
| vout_dc | 1.613 | 1.614 | 1.614 | 1.973 | 1.613 | 1.614 | 1.613 | 1.613 | 1.973 | 1.973 | 1.973 |
| vds_m1_mv | 402.7 | 403.1 | 548.9 | 508.6 | 545.9 | 547.3 | 495.3 | 494.8 | 455.1 | 429.4 | 428.8 |
| switch_drop_mv | 4.196 | 4.222 | 70.98 | 2.073 | 13.62 | 14.67 | 58.17 | 74.53 | 2.238 | 1.836 | 1.83 |
| compliance_v | 0.8485 | 0.8563 | 0.6774 | 1.168 | 0.7174 | 0.7223 | 0.7723 | 0.7497 | 1.186 | 1.217 | 1.209 |
| i_ref_ua | 99.75 | 99.78 | 98.26 | 100.1 | 98.57 | 98.6 | 98.54 | 98.45 | 100.8 | 100.9 | 100.9 |
| id_m1_ma | 4.595 | 4.215 | 4.19 | 4.863 | 4.488 | 4.157 | 4.308 | 4.672 | 4.52 | 4.377 | 4.773 |
| gain_hi_db | 20.66 | 21.17 | 22.38 | 22.31 | 21.47 | 22.49 | 22.48 | 22.08 | 24.08 | 21.34 | 20.92 |
| gain_hi_min_db | 19.34 | 20.01 | 21.13 | 21.03 | 20.18 | 21.24 | 21.26 | 20.79 | 23.58 | 20.17 | 19.6 |
| gain_lo_db | 8.722 | 8.978 | 10.18 | 10.34 | 9.469 | 10.28 | 10.29 | 10.2 | 11.93 | 9.144 | 8.956 |
| step_db | 11.94 | 12.19 | 12.21 | 11.97 | 12 | 12.21 | 12.19 | 11.87 | 12.15 | 12.2 | 11.96 |

Rows as signoff printed them:

- ff_lv_hot_high: row gain_hi, met on the schematic: 20.66112 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row switch_drop, met on the schematic: 4.195761 mV (at most 150) at ff_lv_hot_high
- ff_lv_hot_low: row gain_hi, met on the schematic: 21.17068 dB (at least 12) at ff_lv_hot_low
- ff_lv_hot_low: row switch_drop, met on the schematic: 4.222084 mV (at most 150) at ff_lv_hot_low
- ss_lv_cold_low: row gain_hi, met on the schematic: 22.38451 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row switch_drop, met on the schematic: 70.98145 mV (at most 150) at ss_lv_cold_low
- ff_hv_cold_high: row gain_hi, met on the schematic: 22.31495 dB (at least 12) at ff_hv_cold_high
- ff_hv_cold_high: row switch_drop, met on the schematic: 2.073493 mV (at most 150) at ff_hv_cold_high
- fs_lv_cold_high: row gain_hi, met on the schematic: 21.46799 dB (at least 12) at fs_lv_cold_high
- fs_lv_cold_high: row switch_drop, met on the schematic: 13.62066 mV (at most 150) at fs_lv_cold_high
- fs_lv_cold_low: row gain_hi, met on the schematic: 22.48914 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row switch_drop, met on the schematic: 14.66882 mV (at most 150) at fs_lv_cold_low
- sf_lv_cold_low: row gain_hi, met on the schematic: 22.48333 dB (at least 12) at sf_lv_cold_low
- sf_lv_cold_low: row switch_drop, met on the schematic: 58.17096 mV (at most 150) at sf_lv_cold_low
- sf_lv_cold_high: row gain_hi, met on the schematic: 22.07549 dB (at least 12) at sf_lv_cold_high
- sf_lv_cold_high: row switch_drop, met on the schematic: 74.52691 mV (at most 150) at sf_lv_cold_high
- tt_hv_hot: row gain_hi, met on the schematic: 24.0827 dB (at least 12) at tt_hv_hot
- tt_hv_hot: row switch_drop, met on the schematic: 2.238492 mV (at most 150) at tt_hv_hot
- ff_hv_hot_low: row gain_hi, met on the schematic: 21.33976 dB (at least 12) at ff_hv_hot_low
- ff_hv_hot_low: row switch_drop, met on the schematic: 1.8356 mV (at most 150) at ff_hv_hot_low
- ff_hv_hot_high: row gain_hi, met on the schematic: 20.91664 dB (at least 12) at ff_hv_hot_high
- ff_hv_hot_high: row switch_drop, met on the schematic: 1.830158 mV (at most 150) at ff_hv_hot_high

### headroom

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | fs_lv_cold_high | fs_lv_cold_low | sf_lv_cold_low | sf_lv_cold_high | tt_hv_hot | ff_hv_hot_low | ff_hv_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hr_m1_mv | 297 | 300.9 | 469.7 | 441.1 | 467.3 | 470.6 | 429.5 | 426.5 | 342.5 | 326.6 | 322.6 |
| hr_a_mv | 1034 | 1039 | 942.5 | 1339 | 945.2 | 948.4 | 993.4 | 989.5 | 1340 | 1372 | 1366 |
| hr_c1_mv | 1158 | 1157 | 1035 | 1430 | 1040 | 1039 | 1081 | 1081 | 1468 | 1491 | 1491 |
| id_m1_ma | 4.5 | 4.129 | 4.293 | 4.741 | 4.695 | 4.35 | 4.114 | 4.464 | 4.519 | 4.288 | 4.676 |
| id_mb_ua | 99.73 | 99.76 | 98.27 | 100.1 | 98.61 | 98.62 | 98.41 | 98.33 | 100.8 | 100.9 | 100.9 |
| id_mc_ua | 35.51 | 32.94 | 21.28 | 39.88 | 22.71 | 21.02 | 26.69 | 28.77 | 36.99 | 40.91 | 44.01 |

### stress

| figure | ff_lv_hot_high | ff_lv_hot_low | ss_lv_cold_low | ff_hv_cold_high | fs_lv_cold_high | fs_lv_cold_low | sf_lv_cold_low | sf_lv_cold_high | tt_hv_hot | ff_hv_hot_low | ff_hv_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vds_m1_hi_v | 0.4493 | 0.4468 | 0.5928 | 0.5556 | 0.5907 | 0.5904 | 0.5407 | 0.5429 | 0.505 | 0.4733 | 0.4757 |
| vgs_m1_hi_v | 0.8115 | 0.8066 | 0.9167 | 0.851 | 0.9312 | 0.9279 | 0.8343 | 0.8375 | 0.8374 | 0.8076 | 0.8125 |
| vgd_m1_hi_v | 0.4587 | 0.4543 | 0.419 | 0.3921 | 0.4337 | 0.431 | 0.3908 | 0.3935 | 0.4368 | 0.4291 | 0.434 |
| vds_a_hi_v | 1.416 | 1.414 | 1.309 | 1.724 | 1.3 | 1.315 | 1.364 | 1.369 | 1.809 | 1.753 | 1.756 |
| vgs_a_hi_v | 0.9087 | 0.8983 | 1.016 | 0.9695 | 1.036 | 1.029 | 0.9463 | 0.9551 | 0.9387 | 0.9022 | 0.9129 |
| vgd_a_hi_v | 0.5848 | 0.5959 | 0.3709 | 0.8292 | 0.3373 | 0.3632 | 0.4962 | 0.491 | 0.9698 | 0.9302 | 0.9212 |
| vds_b_hi_v | 1.416 | 1.414 | 1.309 | 1.724 | 1.3 | 1.315 | 1.364 | 1.369 | 1.809 | 1.753 | 1.756 |
| vgs_b_hi_v | 0.9063 | 0.8986 | 1.016 | 0.9672 | 1.035 | 1.03 | 0.9465 | 0.9516 | 0.937 | 0.9026 | 0.9105 |
| vgd_b_hi_v | 0.5855 | 0.594 | 0.3692 | 0.8299 | 0.3381 | 0.3621 | 0.4934 | 0.4914 | 0.9687 | 0.9283 | 0.9219 |
| vds_c_hi_v | 1.263 | 1.262 | 1.114 | 1.514 | 1.117 | 1.115 | 1.167 | 1.17 | 1.574 | 1.595 | 1.597 |
| vgs_c_hi_v | 0.05882 | 0.05758 | 0.04518 | 0.07226 | 0.06815 | 0.06344 | 0.05303 | 0.05806 | 0.09179 | 0.07235 | 0.07372 |
| vgd_c_hi_v | 1.226 | 1.23 | 1.069 | 1.442 | 1.049 | 1.052 | 1.114 | 1.112 | 1.566 | 1.579 | 1.575 |
| rfout_max_hi_v | 1.853 | 1.857 | 1.897 | 2.268 | 1.88 | 1.902 | 1.9 | 1.9 | 2.32 | 2.222 | 2.22 |
| vds_m1_lo_v | 0.5409 | 0.527 | 0.666 | 0.6471 | 0.6746 | 0.6608 | 0.6204 | 0.6376 | 0.5897 | 0.5537 | 0.5679 |
| vgs_m1_lo_v | 0.9579 | 0.9553 | 1.06 | 0.9869 | 1.07 | 1.069 | 0.9748 | 0.976 | 0.9866 | 0.9548 | 0.9575 |
| vgd_m1_lo_v | 0.7424 | 0.7412 | 0.7084 | 0.6713 | 0.7191 | 0.719 | 0.6743 | 0.6742 | 0.7263 | 0.7192 | 0.7205 |
| vds_a_lo_v | 1.387 | 1.377 | 1.271 | 1.668 | 1.263 | 1.28 | 1.321 | 1.314 | 1.713 | 1.717 | 1.724 |
| vgs_a_lo_v | 1.04 | 1.033 | 1.149 | 1.093 | 1.164 | 1.161 | 1.078 | 1.082 | 1.072 | 1.039 | 1.046 |
| vgd_a_lo_v | 0.5613 | 0.5859 | 0.3609 | 0.7986 | 0.313 | 0.356 | 0.4829 | 0.4606 | 0.9419 | 0.9224 | 0.8988 |
| vds_b_lo_v | 1.387 | 1.377 | 1.271 | 1.668 | 1.263 | 1.28 | 1.321 | 1.314 | 1.713 | 1.717 | 1.724 |
| vgs_b_lo_v | 0.1553 | 0.1511 | 0.1611 | 0.179 | 0.1835 | 0.1781 | 0.1641 | 0.1675 | 0.171 | 0.1542 | 0.1621 |
| vgd_b_lo_v | 1.428 | 1.447 | 1.329 | 1.694 | 1.276 | 1.316 | 1.376 | 1.358 | 1.865 | 1.802 | 1.785 |
| vds_c_lo_v | 1.388 | 1.389 | 1.235 | 1.626 | 1.235 | 1.235 | 1.283 | 1.283 | 1.702 | 1.725 | 1.724 |
| vgs_c_lo_v | 1.039 | 1.032 | 1.148 | 1.093 | 1.164 | 1.16 | 1.076 | 1.08 | 1.071 | 1.037 | 1.044 |
| vgd_c_lo_v | 0.3559 | 0.3637 | 0.09289 | 0.5392 | 0.07633 | 0.07939 | 0.2146 | 0.2097 | 0.6374 | 0.6938 | 0.686 |
| rfout_max_lo_v | 1.841 | 1.859 | 1.904 | 2.254 | 1.869 | 1.91 | 1.908 | 1.889 | 2.303 | 2.226 | 2.209 |

Rows as signoff printed them:

- ff_lv_hot_high: row stress_vds_m1_hi, met on the schematic: 0.4492755 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_m1_hi, met on the schematic: 0.8114621 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_m1_hi, met on the schematic: 0.4587084 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_a_hi, met on the schematic: 1.415739 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_a_hi, met on the schematic: 0.9086688 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_a_hi, met on the schematic: 0.584782 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_b_hi, met on the schematic: 1.415739 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_b_hi, met on the schematic: 0.9063337 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_b_hi, met on the schematic: 0.5855222 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_c_hi, met on the schematic: 1.263463 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_c_hi, met on the schematic: 0.05881803 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_c_hi, met on the schematic: 1.226418 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_m1_lo, met on the schematic: 0.5408627 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_m1_lo, met on the schematic: 0.9579468 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_m1_lo, met on the schematic: 0.7423865 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_a_lo, met on the schematic: 1.387295 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_a_lo, met on the schematic: 1.039814 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_a_lo, met on the schematic: 0.5613438 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_b_lo, met on the schematic: 1.387295 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_b_lo, met on the schematic: 0.1552748 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_b_lo, met on the schematic: 1.428325 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vds_c_lo, met on the schematic: 1.388005 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgs_c_lo, met on the schematic: 1.038783 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_high: row stress_vgd_c_lo, met on the schematic: 0.3558814 V (at most 1.98) at ff_lv_hot_high
- ff_lv_hot_low: row stress_vds_m1_hi, met on the schematic: 0.4468179 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_m1_hi, met on the schematic: 0.8066102 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_m1_hi, met on the schematic: 0.4543046 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_a_hi, met on the schematic: 1.414379 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_a_hi, met on the schematic: 0.8982605 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_a_hi, met on the schematic: 0.5958586 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_b_hi, met on the schematic: 1.414379 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_b_hi, met on the schematic: 0.8985987 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_b_hi, met on the schematic: 0.594021 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_c_hi, met on the schematic: 1.261586 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_c_hi, met on the schematic: 0.05757584 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_c_hi, met on the schematic: 1.23022 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_m1_lo, met on the schematic: 0.526954 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_m1_lo, met on the schematic: 0.9552919 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_m1_lo, met on the schematic: 0.7412484 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_a_lo, met on the schematic: 1.376928 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_a_lo, met on the schematic: 1.033047 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_a_lo, met on the schematic: 0.5859236 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_b_lo, met on the schematic: 1.376928 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_b_lo, met on the schematic: 0.1510534 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_b_lo, met on the schematic: 1.447329 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vds_c_lo, met on the schematic: 1.388593 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgs_c_lo, met on the schematic: 1.03186 V (at most 1.98) at ff_lv_hot_low
- ff_lv_hot_low: row stress_vgd_c_lo, met on the schematic: 0.3636567 V (at most 1.98) at ff_lv_hot_low
- ss_lv_cold_low: row stress_vds_m1_hi, met on the schematic: 0.5927565 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_m1_hi, met on the schematic: 0.916712 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_m1_hi, met on the schematic: 0.4189701 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_a_hi, met on the schematic: 1.308574 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_a_hi, met on the schematic: 1.01607 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_a_hi, met on the schematic: 0.3708812 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_b_hi, met on the schematic: 1.308574 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_b_hi, met on the schematic: 1.016478 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_b_hi, met on the schematic: 0.3692037 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_c_hi, met on the schematic: 1.114022 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_c_hi, met on the schematic: 0.04518325 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_c_hi, met on the schematic: 1.068901 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_m1_lo, met on the schematic: 0.6660314 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_m1_lo, met on the schematic: 1.059677 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_m1_lo, met on the schematic: 0.7084043 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_a_lo, met on the schematic: 1.27074 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_a_lo, met on the schematic: 1.149314 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_a_lo, met on the schematic: 0.3609052 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_b_lo, met on the schematic: 1.27074 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_b_lo, met on the schematic: 0.1611447 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_b_lo, met on the schematic: 1.328723 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vds_c_lo, met on the schematic: 1.235061 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgs_c_lo, met on the schematic: 1.148269 V (at most 1.98) at ss_lv_cold_low
- ss_lv_cold_low: row stress_vgd_c_lo, met on the schematic: 0.09288591 V (at most 1.98) at ss_lv_cold_low
- ff_hv_cold_high: row stress_vds_m1_hi, met on the schematic: 0.555559 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_m1_hi, met on the schematic: 0.8509998 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_m1_hi, met on the schematic: 0.392147 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_a_hi, met on the schematic: 1.723783 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_a_hi, met on the schematic: 0.9694776 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_a_hi, met on the schematic: 0.8292168 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_b_hi, met on the schematic: 1.723783 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_b_hi, met on the schematic: 0.9671552 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_b_hi, met on the schematic: 0.8299498 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_c_hi, met on the schematic: 1.514191 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_c_hi, met on the schematic: 0.07226234 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_c_hi, met on the schematic: 1.44194 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_m1_lo, met on the schematic: 0.6471109 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_m1_lo, met on the schematic: 0.9868561 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_m1_lo, met on the schematic: 0.6712578 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_a_lo, met on the schematic: 1.668085 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_a_lo, met on the schematic: 1.093392 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_a_lo, met on the schematic: 0.7985606 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_b_lo, met on the schematic: 1.668085 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_b_lo, met on the schematic: 0.1789925 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_b_lo, met on the schematic: 1.694495 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vds_c_lo, met on the schematic: 1.626391 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgs_c_lo, met on the schematic: 1.093025 V (at most 1.98) at ff_hv_cold_high
- ff_hv_cold_high: row stress_vgd_c_lo, met on the schematic: 0.5391972 V (at most 1.98) at ff_hv_cold_high
- fs_lv_cold_high: row stress_vds_m1_hi, met on the schematic: 0.5907415 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_m1_hi, met on the schematic: 0.9311881 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_m1_hi, met on the schematic: 0.433662 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_a_hi, met on the schematic: 1.300262 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_a_hi, met on the schematic: 1.03634 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_a_hi, met on the schematic: 0.3372934 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_b_hi, met on the schematic: 1.300262 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_b_hi, met on the schematic: 1.03479 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_b_hi, met on the schematic: 0.3381134 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_c_hi, met on the schematic: 1.117056 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_c_hi, met on the schematic: 0.06815322 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_c_hi, met on the schematic: 1.048915 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_m1_lo, met on the schematic: 0.6746142 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_m1_lo, met on the schematic: 1.070134 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_m1_lo, met on the schematic: 0.7190588 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_a_lo, met on the schematic: 1.262626 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_a_lo, met on the schematic: 1.163961 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_a_lo, met on the schematic: 0.3130123 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_b_lo, met on the schematic: 1.262626 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_b_lo, met on the schematic: 0.1834978 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_b_lo, met on the schematic: 1.276448 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vds_c_lo, met on the schematic: 1.235273 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgs_c_lo, met on the schematic: 1.163974 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_high: row stress_vgd_c_lo, met on the schematic: 0.07632752 V (at most 1.98) at fs_lv_cold_high
- fs_lv_cold_low: row stress_vds_m1_hi, met on the schematic: 0.59042 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_m1_hi, met on the schematic: 0.9279 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_m1_hi, met on the schematic: 0.4310359 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_a_hi, met on the schematic: 1.315274 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_a_hi, met on the schematic: 1.029357 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_a_hi, met on the schematic: 0.363235 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_b_hi, met on the schematic: 1.315274 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_b_hi, met on the schematic: 1.029905 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_b_hi, met on the schematic: 0.3621277 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_c_hi, met on the schematic: 1.114897 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_c_hi, met on the schematic: 0.06344121 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_c_hi, met on the schematic: 1.051518 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_m1_lo, met on the schematic: 0.6608276 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_m1_lo, met on the schematic: 1.069231 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_m1_lo, met on the schematic: 0.7189712 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_a_lo, met on the schematic: 1.280321 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_a_lo, met on the schematic: 1.160704 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_a_lo, met on the schematic: 0.3560466 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_b_lo, met on the schematic: 1.280321 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_b_lo, met on the schematic: 0.1780629 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_b_lo, met on the schematic: 1.316284 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vds_c_lo, met on the schematic: 1.23471 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgs_c_lo, met on the schematic: 1.160201 V (at most 1.98) at fs_lv_cold_low
- fs_lv_cold_low: row stress_vgd_c_lo, met on the schematic: 0.07938792 V (at most 1.98) at fs_lv_cold_low
- sf_lv_cold_low: row stress_vds_m1_hi, met on the schematic: 0.5406683 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_m1_hi, met on the schematic: 0.8342875 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_m1_hi, met on the schematic: 0.3908339 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_a_hi, met on the schematic: 1.364228 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_a_hi, met on the schematic: 0.9462906 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_a_hi, met on the schematic: 0.496178 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_b_hi, met on the schematic: 1.364228 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_b_hi, met on the schematic: 0.9464617 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_b_hi, met on the schematic: 0.4934087 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_c_hi, met on the schematic: 1.16723 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_c_hi, met on the schematic: 0.05303008 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_c_hi, met on the schematic: 1.114283 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_m1_lo, met on the schematic: 0.620411 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_m1_lo, met on the schematic: 0.9747703 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_m1_lo, met on the schematic: 0.6742656 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_a_lo, met on the schematic: 1.321343 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_a_lo, met on the schematic: 1.07759 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_a_lo, met on the schematic: 0.4829388 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_b_lo, met on the schematic: 1.321343 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_b_lo, met on the schematic: 0.1640675 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_b_lo, met on the schematic: 1.376336 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vds_c_lo, met on the schematic: 1.283001 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgs_c_lo, met on the schematic: 1.075545 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_low: row stress_vgd_c_lo, met on the schematic: 0.2145867 V (at most 1.98) at sf_lv_cold_low
- sf_lv_cold_high: row stress_vds_m1_hi, met on the schematic: 0.5429275 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_m1_hi, met on the schematic: 0.8375284 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_m1_hi, met on the schematic: 0.3934562 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_a_hi, met on the schematic: 1.369047 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_a_hi, met on the schematic: 0.9550518 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_a_hi, met on the schematic: 0.4909917 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_b_hi, met on the schematic: 1.369047 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_b_hi, met on the schematic: 0.9515885 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_b_hi, met on the schematic: 0.4914048 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_c_hi, met on the schematic: 1.169711 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_c_hi, met on the schematic: 0.05806457 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_c_hi, met on the schematic: 1.111646 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_m1_lo, met on the schematic: 0.6376069 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_m1_lo, met on the schematic: 0.9760434 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_m1_lo, met on the schematic: 0.6741896 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_a_lo, met on the schematic: 1.314034 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_a_lo, met on the schematic: 1.082208 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_a_lo, met on the schematic: 0.4605918 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_b_lo, met on the schematic: 1.314034 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_b_lo, met on the schematic: 0.167508 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_b_lo, met on the schematic: 1.357998 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vds_c_lo, met on the schematic: 1.283001 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgs_c_lo, met on the schematic: 1.080153 V (at most 1.98) at sf_lv_cold_high
- sf_lv_cold_high: row stress_vgd_c_lo, met on the schematic: 0.2097 V (at most 1.98) at sf_lv_cold_high
- tt_hv_hot: row stress_vds_m1_hi, met on the schematic: 0.5050464 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_m1_hi, met on the schematic: 0.8374195 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_m1_hi, met on the schematic: 0.4367757 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_a_hi, met on the schematic: 1.80891 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_a_hi, met on the schematic: 0.9387241 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_a_hi, met on the schematic: 0.969785 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_b_hi, met on the schematic: 1.80891 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_b_hi, met on the schematic: 0.9370009 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_b_hi, met on the schematic: 0.9687388 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_c_hi, met on the schematic: 1.573963 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_c_hi, met on the schematic: 0.0917886 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_c_hi, met on the schematic: 1.565903 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_m1_lo, met on the schematic: 0.589712 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_m1_lo, met on the schematic: 0.9866265 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_m1_lo, met on the schematic: 0.7262891 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_a_lo, met on the schematic: 1.712674 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_a_lo, met on the schematic: 1.072427 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_a_lo, met on the schematic: 0.9419011 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_b_lo, met on the schematic: 1.712674 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_b_lo, met on the schematic: 0.1710249 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_b_lo, met on the schematic: 1.865196 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vds_c_lo, met on the schematic: 1.701914 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgs_c_lo, met on the schematic: 1.071433 V (at most 1.98) at tt_hv_hot
- tt_hv_hot: row stress_vgd_c_lo, met on the schematic: 0.6374475 V (at most 1.98) at tt_hv_hot
- ff_hv_hot_low: row stress_vds_m1_hi, met on the schematic: 0.4732578 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_m1_hi, met on the schematic: 0.8075557 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_m1_hi, met on the schematic: 0.4290561 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_a_hi, met on the schematic: 1.753042 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_a_hi, met on the schematic: 0.9021891 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_a_hi, met on the schematic: 0.9301982 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_b_hi, met on the schematic: 1.753042 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_b_hi, met on the schematic: 0.9025797 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_b_hi, met on the schematic: 0.928344 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_c_hi, met on the schematic: 1.594926 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_c_hi, met on the schematic: 0.0723542 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_c_hi, met on the schematic: 1.578525 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_m1_lo, met on the schematic: 0.5536764 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_m1_lo, met on the schematic: 0.9547925 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_m1_lo, met on the schematic: 0.7192324 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_a_lo, met on the schematic: 1.71658 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_a_lo, met on the schematic: 1.038684 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_a_lo, met on the schematic: 0.9224043 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_b_lo, met on the schematic: 1.71658 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_b_lo, met on the schematic: 0.1541794 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_b_lo, met on the schematic: 1.802409 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vds_c_lo, met on the schematic: 1.72451 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgs_c_lo, met on the schematic: 1.037439 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_low: row stress_vgd_c_lo, met on the schematic: 0.6938488 V (at most 1.98) at ff_hv_hot_low
- ff_hv_hot_high: row stress_vds_m1_hi, met on the schematic: 0.4757287 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_m1_hi, met on the schematic: 0.8124957 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_m1_hi, met on the schematic: 0.4339908 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_a_hi, met on the schematic: 1.756168 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_a_hi, met on the schematic: 0.9129232 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_a_hi, met on the schematic: 0.9211579 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_b_hi, met on the schematic: 1.756168 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_b_hi, met on the schematic: 0.9105359 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_b_hi, met on the schematic: 0.9218946 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_c_hi, met on the schematic: 1.597169 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_c_hi, met on the schematic: 0.07372107 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_c_hi, met on the schematic: 1.574837 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_m1_lo, met on the schematic: 0.5678749 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_m1_lo, met on the schematic: 0.9575265 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_m1_lo, met on the schematic: 0.720541 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_a_lo, met on the schematic: 1.724489 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_a_lo, met on the schematic: 1.045569 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_a_lo, met on the schematic: 0.8987699 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_b_lo, met on the schematic: 1.724489 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_b_lo, met on the schematic: 0.1621384 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_b_lo, met on the schematic: 1.784561 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vds_c_lo, met on the schematic: 1.723974 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgs_c_lo, met on the schematic: 1.044494 V (at most 1.98) at ff_hv_hot_high
- ff_hv_hot_high: row stress_vgd_c_lo, met on the schematic: 0.6859862 V (at most 1.98) at ff_hv_hot_high

### func

| figure | ff_lv_hot_high | ss_lv_cold_low | fs_lv_cold_low | sf_lv_cold_low |
|---|---|---|---|---|
| gain_hi1_db | 20.4 | 22.51 | 22.61 | 22.61 |
| gain_lo_db | 8.505 | 10.3 | 10.41 | 10.42 |
| gain_hi2_db | 20.45 | 22.51 | 22.61 | 22.61 |
| gain_hi_db | 20.4 | 22.51 | 22.61 | 22.61 |
| step_db | 11.89 | 12.21 | 12.21 | 12.19 |
| step_hi1_db | 11.89 | 12.21 | 12.21 | 12.19 |
| step_hi2_db | 11.94 | 12.21 | 12.21 | 12.19 |
| settle_hilo_ns | 59.68 | 47.98 | 46.06 | 42.01 |
| settle_lohi_ns | 55.72 | 47.29 | 46.84 | 38.72 |
| gate_settle_hilo_ns | 34.74 | 69.99 | 31.62 | 66.79 |
| gate_settle_lohi_ns | 33.03 | 67.69 | 31.09 | 65.8 |
| excursion_xdut_cg_on_e1_mv | 3.766 | -8.837 | -7.286 | -6.826 |
| excursion_xdut_cg_on_e2_mv | 6.899 | 10.26 | 9.842 | -7.08 |
| excursion_xdut_cg_on_mv | 6.899 | 10.26 | 9.842 | -7.08 |

Rows as signoff printed them:

- ff_lv_hot_high: row function_tt, met on the schematic: 20.3977 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row function, met on the schematic: 20.3977 dB (at least 12) at ff_lv_hot_high
- ff_lv_hot_high: row function_step_tt, met on the schematic: 11.8931 dB (at least 10, at most 14) at ff_lv_hot_high
- ff_lv_hot_high: row function_step, met on the schematic: 11.8931 dB (at least 10, at most 14) at ff_lv_hot_high
- ff_lv_hot_high: row settle_hilo, met on the schematic: 59.6776 ns (at most 100) at ff_lv_hot_high
- ff_lv_hot_high: row settle_lohi, met on the schematic: 55.7184 ns (at most 100) at ff_lv_hot_high
- ff_lv_hot_high: row cg_on_excursion, met on the schematic: 6.89853 mV (at least -20, at most 20) at ff_lv_hot_high
- ss_lv_cold_low: row function_tt, met on the schematic: 22.5094 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row function, met on the schematic: 22.5094 dB (at least 12) at ss_lv_cold_low
- ss_lv_cold_low: row function_step_tt, met on the schematic: 12.208 dB (at least 10, at most 14) at ss_lv_cold_low
- ss_lv_cold_low: row function_step, met on the schematic: 12.208 dB (at least 10, at most 14) at ss_lv_cold_low
- ss_lv_cold_low: row settle_hilo, met on the schematic: 47.9796 ns (at most 100) at ss_lv_cold_low
- ss_lv_cold_low: row settle_lohi, met on the schematic: 47.2857 ns (at most 100) at ss_lv_cold_low
- ss_lv_cold_low: row cg_on_excursion, met on the schematic: 10.2564 mV (at least -20, at most 20) at ss_lv_cold_low
- fs_lv_cold_low: row function_tt, met on the schematic: 22.6114 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row function, met on the schematic: 22.6114 dB (at least 12) at fs_lv_cold_low
- fs_lv_cold_low: row function_step_tt, met on the schematic: 12.2062 dB (at least 10, at most 14) at fs_lv_cold_low
- fs_lv_cold_low: row function_step, met on the schematic: 12.2062 dB (at least 10, at most 14) at fs_lv_cold_low
- fs_lv_cold_low: row settle_hilo, met on the schematic: 46.0612 ns (at most 100) at fs_lv_cold_low
- fs_lv_cold_low: row settle_lohi, met on the schematic: 46.8449 ns (at most 100) at fs_lv_cold_low
- fs_lv_cold_low: row cg_on_excursion, met on the schematic: 9.84189 mV (at least -20, at most 20) at fs_lv_cold_low
- sf_lv_cold_low: row function_tt, met on the schematic: 22.6068 dB (at least 12) at sf_lv_cold_low
- sf_lv_cold_low: row function, met on the schematic: 22.6068 dB (at least 12) at sf_lv_cold_low
- sf_lv_cold_low: row function_step_tt, met on the schematic: 12.1925 dB (at least 10, at most 14) at sf_lv_cold_low
- sf_lv_cold_low: row function_step, met on the schematic: 12.1925 dB (at least 10, at most 14) at sf_lv_cold_low
- sf_lv_cold_low: row settle_hilo, met on the schematic: 42.0122 ns (at most 100) at sf_lv_cold_low
- sf_lv_cold_low: row settle_lohi, met on the schematic: 38.7224 ns (at most 100) at sf_lv_cold_low
- sf_lv_cold_low: row cg_on_excursion, met on the schematic: -7.0797 mV (at least -20, at most 20) at sf_lv_cold_low

### toggle

| figure | ff_lv_hot_high | ss_lv_cold_low | fs_lv_cold_low | sf_lv_cold_low |
|---|---|---|---|---|
| gain_lo_settled_db | 8.514 | 10.3 | 10.4 | 10.41 |
| gain_lo_toggled_db | 8.51 | 10.29 | 10.4 | 10.41 |
| toggle_error_db | -0.004112 | -0.007151 | -0.006276 | -0.006206 |
| settle_toggle_ns | 46.23 | 46.12 | 43.92 | 40.45 |
| excursion_xdut_cg_on_e1_mv | 5.679 | 10.27 | 9.888 | -7.126 |
| excursion_xdut_cg_on_e2_mv | 6.575 | -7.006 | -5.057 | -10.39 |
| excursion_xdut_cg_on_e3_mv | 5.134 | -6.299 | 4.458 | -10.77 |
| excursion_xdut_cg_on_e4_mv | -4.079 | -6.501 | -4.21 | -11.65 |
| excursion_xdut_cg_on_e5_mv | -4.899 | -6.206 | 4.62 | -11.12 |
| excursion_xdut_cg_on_e6_mv | -4.743 | -6.474 | -4.181 | -11.7 |
| excursion_xdut_cg_on_e7_mv | -5.132 | -6.194 | 4.639 | -11.13 |
| excursion_xdut_cg_on_e8_mv | -4.766 | -6.467 | -4.174 | -11.7 |
| excursion_xdut_cg_on_e9_mv | -5.13 | -6.19 | 4.645 | -11.12 |
| excursion_xdut_cg_on_e10_mv | -4.755 | -6.464 | -4.171 | -11.7 |
| excursion_xdut_cg_on_e11_mv | -5.12 | -6.188 | 4.648 | -11.12 |
| excursion_xdut_cg_on_e12_mv | -4.747 | -6.463 | -4.17 | -11.69 |
| excursion_xdut_cg_on_e13_mv | -5.113 | -6.188 | 4.649 | -11.12 |
| excursion_xdut_cg_on_e14_mv | -4.741 | -6.463 | -4.17 | -11.69 |
| excursion_xdut_cg_on_e15_mv | -5.108 | -6.188 | 4.649 | -11.12 |
| excursion_xdut_cg_on_e16_mv | -4.737 | -6.463 | -4.17 | -11.69 |
| excursion_xdut_cg_on_e17_mv | -5.105 | -6.188 | 4.649 | -11.12 |
| excursion_xdut_cg_on_e18_mv | -4.734 | -6.463 | -4.17 | -11.69 |
| excursion_xdut_cg_on_e19_mv | -5.102 | -6.188 | 4.649 | -11.12 |
| excursion_xdut_cg_on_e20_mv | -4.732 | -6.463 | -4.17 | -11.69 |
| excursion_xdut_cg_on_mv | 6.575 | 10.27 | 9.888 | -11.7 |

Rows as signoff printed them:

- ff_lv_hot_high: row cg_on_excursion_toggle, met on the schematic: 6.57487 mV (at least -20, at most 20) at ff_lv_hot_high
- ff_lv_hot_high: row toggle_gain, met on the schematic: -0.00411152 dB (at least -0.1, at most 0.1) at ff_lv_hot_high
- ss_lv_cold_low: row cg_on_excursion_toggle, met on the schematic: 10.2718 mV (at least -20, at most 20) at ss_lv_cold_low
- ss_lv_cold_low: row toggle_gain, met on the schematic: -0.00715104 dB (at least -0.1, at most 0.1) at ss_lv_cold_low
- fs_lv_cold_low: row cg_on_excursion_toggle, met on the schematic: 9.88848 mV (at least -20, at most 20) at fs_lv_cold_low
- fs_lv_cold_low: row toggle_gain, met on the schematic: -0.00627609 dB (at least -0.1, at most 0.1) at fs_lv_cold_low
- sf_lv_cold_low: row cg_on_excursion_toggle, met on the schematic: -11.7005 mV (at least -20, at most 20) at sf_lv_cold_low
- sf_lv_cold_low: row toggle_gain, met on the schematic: -0.00620647 dB (at least -0.1, at most 0.1) at sf_lv_cold_low

