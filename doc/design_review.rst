Design review table
===================

Every finding of the design reviews of TULVAG is listed with its fix and the test or run
that answers it. Unless another run is named, the figures come from the whole sign-off
run ``signoff run signoff/lna.toml`` of 2026-12-24 on the extracted core, in which
lna_core comes from its layout with the fingers merged and the other blocks are
schematic. doc/results-extracted.md (``make corner-table``) holds every figure of that
run by bench and corner, and doc/crossings.md holds the crossings. Figures of the
Verilog-A model are named as such.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 12 25 28 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - R1
     - supply ripple reaches M1 through the bias source's 1 pF
     - row at its limit
     - two filters from Mb's gate node: Rf into g (0.77 MHz with Cdc), R1 with Cf for Mc
     - The ripple bench at every corner prints the 16 MHz amplitude at g, f, x and cg_on
       beside sideband_dbc, and ripple_bias (the bias source alone) is the project's own
       row sideband_bias_hi. The sideband reads -60.1 dBc (ff_cold) to -63.8 dBc (ss_hot)
       against a limit of -45 dBc. For 20 mV on vdd the 16 MHz amplitude is 0.08 to
       0.10 mV at g, 0.08 to 0.11 mV at f, 0.62 to 1.11 mV at x (highest at ss_cold) and
       0.64 to 1.24 mV at cg_on. With the bias source alone the sideband reads -70.2 to
       -73.8 dBc.
     - answered
   * - R2
     - the cascode-gate bias had no reference
     - headroom at ss_cold
     - Mc copies I_REF into lna_casbias; Vcas from a diode stack
     - The ac bench prints vds_m1_mv (nodes only, extracted), and the headroom bench
       (``make headroom``, schematic, device figures) prints M1's margin over Vdsat.
       vds_m1_mv is 491 mV at tt. hr_m1_mv (v(x) - v(s) - Vdsat1) is 471 mV at ss_cold
       and 334 mV at ss_hot, the least of the four corners (150 mV needed; headroom at
       each corner, 2026-12-24), and 302 mV at the crossing ff, 1.62 V, 85 C.
     - answered
   * - R3
     - a range change collapses the cascode
     - function
     - cg_on on its own switch and decap, reservoir, make-before-break
     - func at every corner measures the gain's settling after each edge and the dip of
       cg_on (own rows settle_hilo, settle_lohi, cg_on_dip). The gain settles in 33 to
       66 ns after a high-to-low edge and in 33 to 60 ns after a low-to-high edge. The dip
       of cg_on is at most 1.1 mV (ss_cold).
     - answered
   * - R4
     - the NF figure was not the row's quantity
     - wrong figure
     - Sparse solver, noiseless source resistor, 290 K in the formula
     - In tests/test_rfmeas.py a 6 dB pad through the noise deck reads 5.3105, 6.1124
       and 6.7040 dB at -40, 27 and 85 C against 10 log10(1 + 2.981 T/290 K).
     - answered
   * - R5
     - the step is not 12.04 dB by construction
     - row margin
     - units at L = 0.3 um, one decap a unit gate; the on net's switch to the reservoir
       (512 um, and MPON 256 um) as the gates' AC ground, with a snubber on rfout for
       the loss at 10 GHz
     - ``make variants`` at tt on the extracted core reads a step of 12.198 dB without
       mismatch (12.04 +- 0.3 dB allowed). Tank Q 7 moves it by -0.064 dB, Q 13 by
       +0.064 dB, and halving every cascode-gate decap by +0.038 dB (under 0.2 dB
       allowed). Over the corners with mismatch the step reads 11.91 to 12.36 dB. Before the fix, with the decaps as the only AC ground (130 ohm a unit
       gate at 2.45 GHz), the step was 11.592 dB and halving the decaps moved it by
       -0.453 dB (doc/notes/cascode-gate-ac-ground.md).
     - answered
   * - R6
     - M1's gate resistance is in no simulation
     - NF unseen
     - 2 um fingers strapped at both ends; the estimate Rg (0.73 ohm) in lna.spice in
       front of the core's g, with the drawn feed's metal (0.3 ohm) beside it
     - In the noise breakdown Rg's share of F is 0.015 at tt and 0.018 at ss_hot
       (0.05 allowed), and the metal feed's is 0.006. ``make variants`` reads an NF of
       2.361 dB with Rg and 2.303 dB without it at tt. The extracted gate net carries
       148.8 fF against the 25 fF estimate (doc/notes/match-retune-extracted.md).
     - answered
   * - R7
     - the function rows could not see the low range
     - function
     - rows function_step_tt and function_step
     - The planted fault cg_lo_input_low (fails spec:function_step_tt) is caught.
       function_step_tt misses with it and reads 7.83 dB at tt in a run of the patched
       copy.
     - answered
   * - R8
     - the model's records would be wrong
     - model
     - saturation, Zin(f) and each parameter from its own block simulation
     - The model bench fits every parameter from its own block at the corner, and none
       from the whole-circuit gain that model_gain compares. The gain differs from the
       transistors' by 0.008 dB at most at 2.40, 2.45 and 2.48 GHz (tt), and by
       0.011 dB at most at every corner. The model's sweeps rise monotonically to P1dB + 10 dB in
       both ranges at every corner, and its P1dB lies within 1 dB of the transistors'
       compression run at tt (doc/records/compression-model.md, ``make model-sweep``).
     - answered
   * - R9
     - port 2 of the sp bench sat on a node at vdd
     - wrong bias
     - port 2 through a bench DC block
     - The sp benches print ip2_ua and vout_dc_sp beside the ac bench's vout_dc. At
       every corner ip2_ua is 0 and vout_dc_sp equals vout_dc (1.7931 V in the high
       range at tt).
     - answered
   * - R10
     - two noise lines missed their own bounds
     - budget
     - Lg <= 9.7 nH, Rf >= 20 kOhm
     - In the noise breakdown Lg's share of F is 0.240 at tt and 0.286 at ss_hot, against
       its line of 0.30 (Lg 7.1 nH).
     - answered
   * - R11
     - power read with a wrong sign or a nominal current
     - wrong figure
     - magnitudes and the measured reference current
     - The power bench reads i_lna_ma 4.637, i_ref_ua 104.9 and i_mix_ma 1.494 (printed
       apart), and p_mw 8.536 at tt (limit 12).
     - answered
   * - R12
     - mu near 1 at a band edge
     - target
     - least mu and its frequency printed; target replaced after T6
     - The sp benches read mu_min 1.0016 to 1.0025, always at 10 GHz (see T6).
     - answered by T6

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30 10

   * - id
     - failing case
     - fix
     - test or run, and result
     - status
   * - S1
     - the NF self-test expected 6.00 dB from a pad at two temperatures
     - expect 10 log10(1 + 2.981 T/290 K); the formula keeps 290 K
     - the pad test at -40, 27 and 85 C (R4's figures)
     - answered
   * - S2
     - S11 judged with port 2's 50 ohm across the output
     - s11_db from a one-port run with rfout loaded by mixer_gm alone
     - The sp benches print both. In the high range S11 reads -14.98 dB one-port and
       -15.66 dB two-port at tt, and -14.84 and -15.72 dB at ff_cold.
     - answered

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 12 26 25 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - T1
     - the low range settled in 210 ns at ss_cold; toggling left 0.9 dB
     - function
     - In lna_casbias cg_on is tied to vcas by a switch outside the make-before-break
       window, the reservoir (25 pF) is sized on the measured 3.51 pC that a switched
       net takes, the boost has a scaled stack copy, and MP2 and MP3 stay in saturation at
       ss_cold (doc/notes/casbias-range-settle.md). func's settle figure is the gain's.
     - func at every corner (own rows settle_hilo, settle_lohi) and the toggle bench
       (own row toggle_gain) read settle_hilo 33.3 to 65.8 ns and settle_lohi 33.0 to
       59.7 ns (limit 100 ns), and a toggle error of -0.007 to -0.011 dB (limit 0.1 dB).
       Before the repair the settling took 216 ns at tt and 274 ns at ss_cold, and the
       error after toggling was -1.86 dB at ss_cold.
     - answered
   * - T2
     - the dip of cg_on was 24.9 mV at ss, 1.62 V, -40 C, res and cap low
     - function
     - as T1
     - The own row cg_on_dip runs at every corner, and func runs at that crossing.
       cg_on_dip is 0 to 1.1 mV at the four corners and 7.1 mV at ss, 1.62 V, -40 C with
       res and cap low, where the toggle bench reads 7.5 mV (doc/crossings.md).
     - answered
   * - T3
     - comments disagreed with operating points
     - documentation
     - comments give the measured value and the run
     - Checked by reading lna_casbias (MP2, the switched net's charge), lna_mirror (Mc
       33.6 uA at tt and 24.4 to 39.1 uA over the corners, headroom bench) and mixer_gm
       (gm).
     - answered
   * - T4
     - the low range's supply sideband is 7 to 8 dB worse
     - datasheet
     - printed, the row stays on the high range
     - The ripple bench prints sideband_lo_dbc, which reads -60.0 dBc (ff_cold) to
       -64.6 dBc (ss_hot) and -61.5 dBc at tt, beside the high range's -60.1 to
       -63.8 dBc.
     - answered
   * - T5
     - IIP3 at -30 dBm sits in a mild expansion
     - figure
     - the IM3 slope printed beside the figure
     - The iip3 bench runs -27 and -24 dBm each after 400 ns of start-up
       (doc/notes/iip3-level.md). The -27 dBm record gives an IIP3 of 0.34 dBm at tt and
       -0.96 dBm at worst (ss_hot). The IM3 slope between -27 and -24 dBm is 2.58 to
       2.86 dB/dB and is printed beside it as im3_slope_db_per_db. The -24 dBm record
       reads 0.21 to 0.61 dB higher.
     - answered
   * - T6
     - mu's margin is structural
     - target
     - K and abs(Delta) printed beside mu; mu > 1 stays the row
     - In the sp benches K is at least 5.39 (ff_cold) and abs(Delta) at most 0.989 in
       the high range, and K is at least 37.2 in the low range. mu reads 1.0016 to 1.0025
       at 10 GHz, where the snubber on rfout (100 ohm behind 0.1 pF) gives the output
       its loss (doc/notes/cascode-gate-ac-ground.md).
     - answered
   * - T7
     - S11 is the figure most sensitive to layout
     - row margin
     - g at the bottom of the core, out at its top, two blocks apart; Cex and Lg
       retuned after extraction (doc/notes/match-retune-extracted.md)
     - The extracted coupling from g is 0 fF to out, 29.4 fF to x, 53.9 fF to s and
       61.2 fF to vss. In this run S11 is -14.98 dB (high) and -15.47 dB (low) at
       tt, and -14.84 dB at worst (ff_cold, high range).
     - answered
   * - T8
     - a resistor's temp= gives its noise at the wrong temperature
     - trap
     - the noiseless-source method stands; no element of the project sets temp=
     - kit notes; the pad test (R4)
     - answered

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 26 30 10

   * - id
     - failing case
     - fix
     - test or run, and result
     - status
   * - L1
     - a model clamp at vdd cuts every output swing
     - swing bounded by the signal current and V(x) + Vdsat2
     - The stage's current saturates at isat, fitted to single tones, because M1 runs
       into class AB and its fundamental reaches 9.7 mA at -10 dBm with 4.5 mA of bias
       (doc/notes/model-stage-saturation.md). The output is bounded under rfout's DC level
       only: beyond vhead = V(rfout) - V(x) - Vdsat of unit A (1.15 V at tt, 0.93 to
       1.34 V over the corners) the units leave saturation and rfout sees M1's gds, and
       beyond vhead2 = vhead + V(x) - V(s) - Vdsat of M1 (1.55 V at tt) M1 leaves it too
       (doc/notes/model-swing-bound.md). The high range compresses on these bounds
       first, at -9.13 dBm at tt in the model against -9.89 dBm for the transistors.
     - answered
   * - L2
     - the tank's admittance alone misses 0.43 pF on rfout
     - one RLC fitted to everything on rfout, once per range
     - The fitted capacitance is 4.18 pF at tt against 3.62 pF of Ctank and 0.10 pF
       of the snubber. rfin stays
       behind its 50 ohm source in that block, because shorting rfin put the gain 0.4 to
       0.5 dB low (doc/notes/model-output-admittance-source.md). model_gain is met at
       every corner, with the largest difference 0.011 dB.
     - answered
   * - L3
     - tanh with g1 and g3 alone fixes P1dB 9 dB under IIP3
     - saturation from a single-tone compression of the input stage
     - g3 comes from a two-tone of the stage (IM3 -54.5 dBc at -27 dBm, tt), and vk and
       isat from its single tones at -10 and -4 dBm. The limiter adds no third-order
       term. ``make compression`` and ``make model-sweep`` record the transistors' and
       the model's P1dB at tt (doc/records/compression-model.md). The planted fault
       mirror_mb_one_pair (Mb with one finger pair) moves g1, vk and isat, and the
       project's own row model_p1db_lo (at least -8 dBm) fails with it at tt and ss_hot
       (-8.44 and -9.44 dBm, against -4.51 and -6.57 dBm without it).
     - answered
   * - L4
     - the core's schematic could not pass LVS
     - Rg moved into lna.spice; Cf as two 22.4 um units with m=2; R1 as five drawn
       segments
     - ``signoff run signoff/lna_core.toml``: LVS match (21 devices)
     - answered
   * - L5
     - the extracted core breaks the benches and the CI budget
     - benches probe nodes only (M1's vdsat moved to the headroom bench, the filter
       node labelled xmir_f); the rows take the project's own extraction with merged
       fingers (doc/notes/extraction-runtime.md)
     - func on signoff's per-finger netlist passed its 10-minute limit at tt, and on the
       merged one it took 193 s. The whole .ci/run in a clean clone with an empty HOME
       took 8 min 31 s on 8 cores on 2026-12-24 at commit fddfac5 (both configurations
       whole, with the model bench at every corner and the three planted faults).
     - answered
   * - L6
     - a missing contact is no planted fault
     - cascode unit B3's drains on vdd, ``fails = "lvs"``
     - faults check of signoff/lna_core.toml: caught
     - answered
   * - L7
     - a core bench with bench sources on the gates measures another circuit
     - benches/core.sp holds lna_core inside the amplifier, with lna_casbias and its
       decaps, the input network, the tank and mixer_gm
     - step_core at every corner with 20 mismatch samples on the merged extraction reads
       11.91 dB (ss_hot) to 12.36 dB (ff_cold), and 12.15 to 12.30 dB at tt. DRC is
       clean in Magic and KLayout, LVS matches for the layout and for the merged
       netlist, and signoff/lna_core.toml gives SIGNOFF PASS.
     - answered
   * - L8
     - mu is not the stability margin here
     - K and abs(Delta) beside mu, read after extraction
     - as T6
     - answered
