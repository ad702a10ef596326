Design review table
===================

Every finding of the design reviews of TULVAG is listed with its fix and the test or run
that answers it. Unless another run is named, the figures come from the whole sign-off
run ``signoff run signoff/lna.toml`` of 2026-12-24 on the extracted core, in which
lna_core comes from its layout with the fingers merged and the other blocks are
schematic. doc/results-extracted.md (``make corner-table``) holds every figure of that
run by bench and corner, and doc/crossings.md holds the crossings. No figure here comes
from the Verilog-A model, which is not built yet.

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
       row sideband_bias_hi. The sideband reads -61.3 dBc (ff_cold) to -64.9 dBc (ss_hot)
       against a limit of -45 dBc. For 20 mV on vdd the 16 MHz amplitude is 0.07 to
       0.10 mV at g, 0.08 to 0.11 mV at f, 0.32 to 0.94 mV at x (highest at ss_cold) and
       0.34 to 1.14 mV at cg_on. With the bias source alone the sideband reads -70.2 to
       -73.8 dBc.
     - answered
   * - R2
     - the cascode-gate bias had no reference
     - headroom at ss_cold
     - Mc copies I_REF into lna_casbias; Vcas from a diode stack
     - The ac bench prints vds_m1_mv (nodes only, extracted), and the headroom bench
       (``make headroom``, schematic, device figures) prints M1's margin over Vdsat.
       vds_m1_mv is 445 mV at tt. hr_m1_mv (v(x) - v(s) - Vdsat1) is 471 mV at ss_cold
       and 334 mV at ss_hot, the least of the four corners (150 mV needed), and 302 mV at
       the crossing ff, 1.62 V, 85 C.
     - answered
   * - R3
     - a range change collapses the cascode
     - function
     - cg_on on its own switch and decap, reservoir, make-before-break
     - func at every corner measures the gain's settling after each edge and the dip of
       cg_on (own rows settle_hilo, settle_lohi, cg_on_dip). The gain settles in 35 to
       60 ns after a high-to-low edge and in 30 to 56 ns after a low-to-high edge. The dip
       of cg_on is at most 3.5 mV (ss_cold).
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
     - units at L = 0.3 um, one decap a unit gate
     - ``make variants`` at tt on the extracted core reads a step of 11.592 dB without
       mismatch, which misses the target of 12.04 +- 0.3 dB by 0.15 dB (11.935 dB on the
       schematic core). Tank Q 7 moves the step by +0.107 dB and Q 13 by -0.098 dB.
       Halving every cascode-gate decap moves it by -0.453 dB, which misses the target
       of under 0.2 dB (0.174 dB on the schematic core). The rows step and step_core
       hold with at least 1.5 dB of margin. The model bench's blocks show the cause. The
       current that reaches rfout in the low range is 0.2494 to 0.2497 of the high
       range's at the four corners, and v(rfout) per volt of EMF steps 11.98 dB at tt
       (11.96 to 12.13 dB over the corners). The range moves Zin from 41.9 + j7.7 to
       39.3 + j3.5 ohm, so v(rfin) is 0.39 dB lower in the low range, and the step of
       v(rfout)/v(rfin) shrinks by that much. With the decaps halved, 0.27 dB of the
       0.45 dB comes from the output's split and 0.18 dB from v(rfin) (ac variant at tt,
       extracted core).
     - targets missed after extraction, cause found, open (signoff/pending)
   * - R6
     - M1's gate resistance is in no simulation
     - NF unseen
     - 2 um fingers strapped at both ends; the estimate Rg (0.73 ohm) in lna.spice in
       front of the core's g, with the drawn feed's metal (0.3 ohm) beside it
     - In the noise breakdown Rg's share of F is 0.015 at tt and 0.018 at ss_hot
       (0.05 allowed), and the metal feed's is 0.006. ``make variants`` reads an NF of
       2.460 dB with Rg and 2.401 dB without it at tt. The extracted gate net carries
       148.8 fF against the 25 fF estimate (doc/notes/match-retune-extracted.md).
     - answered
   * - R7
     - the function rows could not see the low range
     - function
     - rows function_step_tt and function_step
     - The planted fault cg_lo_input_low (fails spec:function_step_tt) is caught.
       function_step_tt misses with it and reads 7.6 dB at tt in a run of the patched
       copy.
     - answered
   * - R8
     - the model's records would be wrong
     - model
     - saturation, Zin(f) and each parameter from its own block simulation
     - the Verilog-A model (issue 7)
     - open, signoff/pending
   * - R9
     - port 2 of the sp bench sat on a node at vdd
     - wrong bias
     - port 2 through a bench DC block
     - The sp benches print ip2_ua and vout_dc_sp beside the ac bench's vout_dc. At
       every corner ip2_ua is 0 and vout_dc_sp equals vout_dc (1.7933 V in the high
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
     - The power bench reads i_lna_ma 4.637, i_ref_ua 104.9 and i_mix_ma 1.489 (printed
       apart), and p_mw 8.535 at tt (limit 12).
     - answered
   * - R12
     - mu near 1 at a band edge
     - target
     - least mu and its frequency printed; target replaced after T6
     - The sp benches read mu_min 1.0002 to 1.0008, always at 10 GHz (see T6).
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
     - The sp benches print both. In the high range S11 reads -17.19 dB one-port and
       -17.59 dB two-port at tt, and -15.81 and -17.67 dB at ff_cold.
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
       window, the 24 pF reservoir is sized on the measured 2.9 pC that a switched net
       takes, the boost has a scaled stack copy, and MP2 and MP3 stay in saturation at
       ss_cold (doc/notes/casbias-range-settle.md). func's settle figure is the gain's.
     - func at every corner (own rows settle_hilo, settle_lohi) and the toggle bench
       (own row toggle_gain) read settle_hilo 34.7 to 60.2 ns and settle_lohi 30.3 to
       56.0 ns (limit 100 ns), and a toggle error of -0.003 to -0.008 dB (limit 0.1 dB).
       Before the repair the settling took 216 ns at tt and 274 ns at ss_cold, and the
       error after toggling was -1.86 dB at ss_cold.
     - answered
   * - T2
     - the dip of cg_on was 24.9 mV at ss, 1.62 V, -40 C, res and cap low
     - function
     - as T1
     - The own row cg_on_dip runs at every corner, and func runs at that crossing.
       cg_on_dip is 0 to 3.5 mV at the four corners and 9.9 mV at ss, 1.62 V, -40 C with
       res and cap low, where the toggle bench reads 12.5 mV (doc/crossings.md).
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
     - The ripple bench prints sideband_lo_dbc, which reads -60.4 dBc (ff_cold) to
       -64.9 dBc (ss_hot) and -61.9 dBc at tt, beside the high range's -61.3 to
       -64.9 dBc.
     - answered
   * - T5
     - IIP3 at -30 dBm sits in a mild expansion
     - figure
     - the IM3 slope printed beside the figure
     - The iip3 bench runs -27 and -24 dBm each after 400 ns of start-up
       (doc/notes/iip3-level.md). The -27 dBm record gives an IIP3 of 0.73 dBm at tt and
       -0.53 dBm at worst (ss_hot). The IM3 slope between -27 and -24 dBm is 2.67 to
       2.88 dB/dB and is printed beside it as im3_slope_db_per_db. The -24 dBm record
       reads 0.19 to 0.49 dB higher.
     - answered
   * - T6
     - mu's margin is structural
     - target
     - K and abs(Delta) printed beside mu; mu > 1 stays the row
     - In the sp benches K is at least 1.96 (ff_cold) and abs(Delta) at most 0.990 in
       the high range, and K is at least 16.5 in the low range. mu reads 1.0002 to 1.0008
       at 10 GHz.
     - answered
   * - T7
     - S11 is the figure most sensitive to layout
     - row margin
     - g at the bottom of the core, out at its top, two blocks apart; Cex and Lg
       retuned after extraction (doc/notes/match-retune-extracted.md)
     - The extracted coupling from g is 0 fF to out, 29.4 fF to x, 53.9 fF to s and
       61.2 fF to vss. After the retune S11 is -17.19 dB (high) and -16.97 dB (low) at
       tt, and -15.81 dB at worst.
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
     - the model bench (issue 7)
     - waits for the model
   * - L2
     - the tank's admittance alone misses 0.43 pF on rfout
     - one RLC fitted to everything on rfout, once per range
     - the model bench (issue 7)
     - waits for the model
   * - L3
     - tanh with g1 and g3 alone fixes P1dB 9 dB under IIP3
     - saturation from a single-tone compression of the input stage
     - the compression make target (issue 7)
     - waits for the model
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
       took 15 min 5 s on 8 cores (both configurations whole, the two planted faults
       included).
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
       11.51 dB (ss_cold) to 12.29 dB (ff_cold), and 11.54 to 11.69 dB at tt (11.50 to
       11.63 dB at tt on signoff's per-finger netlist). DRC is clean in Magic and
       KLayout, LVS matches for the layout and for the merged netlist, and
       signoff/lna_core.toml gives SIGNOFF PASS.
     - answered
   * - L8
     - mu is not the stability margin here
     - K and abs(Delta) beside mu, read after extraction
     - as T6
     - answered
