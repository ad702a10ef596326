# Design review table

The project's own review table: each finding of the design review of the plan (2026-12-23,
findings R1 to R12) and each case of the second review (issue 4), with the test or run
that answers it and what it showed. Figures come from the schematic netlists (estimated
wire loads and MIM bottom plates, no layout yet) in the whole sign-off run
`signoff run signoff/lna.toml` of 2026-12-23 unless another run is named; every figure
by bench and corner is in doc/results-schematic.md (made by `make corner-table` from
that run). Nothing here comes from an extracted layout or from the model: neither exists yet.

## First review (R1 to R12)

| id | finding | answered by | result (schematic) | status |
|---|---|---|---|---|
| R1 | Supply ripple reaches M1 through the bias source | ripple bench at every corner: sideband_dbc and the 16 MHz amplitude at g, f, x, cg_on; the ripple_bias variant (ripple on the bias source alone) as the project's own row sideband_bias_hi | sideband -61.6 to -64.7 dBc (limit -45); 16 MHz at g 0.07 to 0.10 mV, f 0.07 to 0.11 mV, x 0.45 to 1.41 mV (ss_cold highest), cg_on 0.55 to 0.70 mV for 20 mV on vdd; bias source alone: -70.7 to -75.5 dBc | answered |
| R2 | The cascode-gate bias had no reference | Mc copies I_REF into lna_casbias (Vcas from a diode stack); ac bench prints hr_m1_mv = v(x) - v(s) - Vdsat1; ripple bench's 16 MHz at cg_on | hr_m1_mv 470 mV at ss_cold (339 to 470 mV over the corners; need >= 150); cg_on 0.55 to 0.70 mV of 16 MHz | answered |
| R3 | A range change collapses the cascode | func bench at every corner: settle_hilo_ns, settle_lohi_ns (gate within 5 mV of final, 4-cycle mean) and the dip of v(cg_on) | settle 28 to 87 ns (target <= 100 ns); dip of cg_on 9.5 mV tt, 8.7 ss_hot, 17.8 ss_cold, 10.5 ff_cold (target <= 20 mV: ss_cold has 2.2 mV of margin) | answered; ss_cold's dip margin is thin |
| R4 | The NF figure was not the row's quantity | noise deck on the Sparse solver with a noiseless source resistor and F = 1 + inoise^2/(4k 290 K 50 ohm); tests/test_rfmeas.py runs a 6 dB pad through the same settings at -40, 27 and 85 C | 5.3105, 6.1124, 6.7040 dB against 10 log10(1 + 2.981 T/290 K) = 5.31, 6.11, 6.70 dB. The plan's expectation of 6.00 dB at two temperatures was itself wrong (second review, case 1) | answered |
| R5 | The step is not 12.04 dB by construction | cascode units at L = 0.3 um, one decap per unit gate; `make variants` (tools/variants.py): ac at tt without mismatch, tank Q 7 and 13, decaps halved | step 11.935 dB at tt (12.04 +- 0.3); Q 7: -0.073 dB, Q 13: +0.106 dB, decaps halved: -0.174 dB (each < 0.2 dB) | answered |
| R6 | M1's gate resistance is in no simulation | estimated Rg = 0.73 ohm beside M1 in lna_input (2 um fingers, both ends); noise breakdown; `make variants` NF with and without it | Rg's share of F: 0.012 at tt, 0.013 at ss_hot (<= 0.05); NF 2.139 dB with it, 2.097 dB without (tt) | schematic half answered; the extraction half waits for the drawn core |
| R7 | The function rows could not see the low range | rows function_step_tt and function_step on func.step_db; planted fault tests/faults/cg_lo_input_low.patch with fails = "spec:function_step_tt" | the faults check caught it (PASS, 1 of 1) | answered |
| R8 | The model's records would be wrong | the Verilog-A model of issue 3 | not built | open (issue 3; signoff/pending) |
| R9 | The S-parameter port 2 sat on a node at vdd | port 2 through a bench DC block; sp benches print ip2_ua and vout_dc_sp beside the ac bench's vout_dc | ip2_ua = 0 at every corner; vout_dc_sp equals vout_dc to the printed digit (1.793 V tt high range, 1.613 V ss) | answered |
| R10 | Two noise lines missed their own bounds | Lg = 8 nH (<= 9.7 nH), Rf = 20 kOhm; noise bench's breakdown at tt and ss_hot | Lg's share 0.270 at tt (line 0.30), 0.322 at ss_hot (its resistor at 358 K; the line is a typical budget); Rf 0.016 tt, 0.017 ss_hot (line with Mb 0.03) | answered at tt; ss_hot's Lg share is over the typical line, as expected from temperature |
| R11 | Power could be read with a wrong sign or a nominal current | power bench: magnitudes of the LNA pin current and the measured reference current | i_lna_ma 4.726, i_ref_ua 104.9, i_mix_ma 1.496 (printed apart), p_mw 8.695 at tt (limit 12) | answered |
| R12 | mu near 1 at a band edge | sp benches print mu_min and mu_fmin_ghz in both ranges at every corner | mu_min 1.0009 to 1.0016, always at 10 GHz, the top of the range: there the output is nearly lossless (the MIM tank shorts it, abs(S22) = 0.9987 at tt) and mu is about 1/abs(S22). The row (mu > 1) is met; the plan's target of 1.05 at every frequency is missed above about 4 GHz | row met, target missed: open in this table |

Budget lines read from the noise breakdown at tt that miss the plan's budget: the four
conducting cascode units give 0.119 of F together against a 0.08 line (NF is 2.14 dB
against a 3.0 dB target, so the sum still fits).

## Second review (issue 4)

| case | held for the plan? | what was done | result |
|---|---|---|---|
| 1. The NF self-test expected 6.00 dB at two temperatures | yes: the plan and R4 asked for 6.00 +- 0.05 dB at 27 and 85 C, which only a wrong formula gives | the known-answer test expects 10 log10(1 + 2.981 T/290 K) from the pad with a noiseless load, at -40, 27 and 85 C; post_noise keeps 290 K | fixed: 5.3105, 6.1124, 6.7040 dB (tests/test_rfmeas.py, ngspice) |
| 2. S11 judged with port 2's 50 ohm across the output | yes: the plan's sp benches took S11 from the two-port | s11_db (rows s11_hi, s11_lo) now comes from a one-port .ac with rfout loaded by mixer_gm alone; the two-port's value is printed beside it as s11_2port_db; the two-port run stays for mu | fixed. In this design the two differ by under 1 dB (high range: -21.24 one-port, -20.30 two-port at tt; -19.19 and -19.80 at ff_cold), because the match is well inside the limit |
