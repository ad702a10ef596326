Design review table
===================

Every finding of the design reviews of TULVAG is listed with its fix and the test or run
that answers it. Unless another run is named, the figures of the first four reviews (R,
S, T and L) come from the release run ``signoff run signoff/lna.toml`` of 2026-12-24 at
commit 4547ede, those of the next two (X and P) and of the rows marked as rerun from the
sign-off run of the repaired circuit, also of 2026-12-24, and those of the last two (Y and
Q) from the sign-off run of the second repairs, of 2026-12-25 in a clean clone of 38d7f00.
Each run gave SIGNOFF PASS on signoff/lna_core.toml and signoff/lna.toml, with lna_core
from its layout with the fingers merged and the other blocks schematic.
doc/results-extracted.md (``make corner-table``) holds every figure of the last run by
bench and corner, and doc/crossings.md holds the crossings. Figures of the Verilog-A model
are named as such.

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
     - two filters from ibias: Rf into g (0.77 MHz with Cdc), R1 with Cf for Mc (ibias
       was Mb's gate until Mb's gate was held to s at RF, after X6)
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
     - func at every corner measures the gain's settling after each edge and cg_on's
       excursion (own rows settle_hilo, settle_lohi, cg_on_excursion; rerun). The gain
       settles in 33.8 to 70.1 ns after a high-to-low edge and in 32.8 to 70.3 ns after a
       low-to-high edge. The release run's row cg_on_dip read only the fall of cg_on
       (at most 1.1 mV) and missed a rise of up to +140 mV; X1 below repairs both.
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
     - 2 um fingers contacted at both ends; Rg in lna.spice in front of the core's g,
       worked out from the drawing (1.29 ohm after X2; the first estimate was 0.73 ohm
       with 0.3 ohm of feed metal)
     - Rerun: in the noise breakdown Rg's share of F is 0.027 at tt and 0.032 at ss_hot
       (0.05 allowed). ``make variants`` reads an NF of 2.342 dB with Rg and 2.238 dB
       without it at tt. The extracted gate net carries 179.4 fF against the 25 fF
       estimate of the schematic (doc/notes/input-gate-resistance-drawn.md).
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
     - The own rows cg_on_excursion (func) and cg_on_excursion_toggle run at every
       corner, and func and toggle run at that crossing (rerun, after X1). The excursion
       is -4.5 to +8.5 mV (func) and -7.7 to +9.9 mV (toggle) at the four corners, and
       +10.5 mV (func) and +10.6 mV (toggle) at ss, 1.62 V, -40 C with res and cap low
       (doc/crossings.md). The release run's cg_on_dip read only the fall.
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
     - Rerun after the minor finding of the drawn core's review: the iip3 bench runs
       -36, -33 and -30 dBm each after 400 ns of start-up, and the row's figure is read at
       the upper level of the highest pair whose IM3 rises 3.0 +- 0.1 dB/dB
       (doc/notes/iip3-level-slope.md); with no such pair the figure fails. IIP3 reads
       0.37 dBm at tt (at -30 dBm) and -1.11 dBm at worst (ss_cold, at -33 dBm), with the slope printed beside it
       as im3_slope_db_per_db. The release run took -27 dBm, where IM3 rose 2.58 to
       2.86 dB/dB.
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
       whole, with the model bench at every corner and the three planted faults). With
       the stress, enable and three-level IIP3 benches added, it took 12 min 2 s at
       commit 8ff614a (196 tests passed and 1 listed miss, SIGNOFF PASS on both).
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

Review of the drawn core, the model and the release
---------------------------------------------------

Figures from the sign-off run of the repaired circuit unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 20 12 25 28 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - X1
     - cg_on rose +49 to +143 mV at every range edge while its row, cg_on_dip, read
       0.00 mV from the least value only
     - row blind
     - post_func's ``--excursion``: the signed largest excursion either way from the
       settled level after each edge, with known-answer tests on rising and falling
       bumps in both orders (tests/test_rfmeas.py); rows cg_on_excursion (func) and
       cg_on_excursion_toggle (toggle), -20 to +20 mV. In lna_casbias MPD, a 160 um
       pfet on cg_on driven by a fast-falling, slow-rising buffer of wb, takes back
       MPON's channel charge; wbb's inverter doubled; CON 3.9 pF; Dt3 and Db3 at twice
       Dt and Db (doc/notes/casbias-cg-on-excursion.md, three attempts recorded)
     - On the release circuit the new figure read +98.8 / +119.3 mV at tt. Now -4.5 to
       +8.5 mV (func) and -7.7 to +9.9 mV (toggle) at the four corners, and at most
       +10.6 mV at the crossings ss_lv_cold_low, fs_lv_cold_low and ff_lv_hot_high
       (``make crossings``, doc/crossings.md).
     - answered
   * - X2
     - M1's gate as drawn was about 2.9 ohm, not the 1.03 ohm simulated
     - NF unseen
     - a licon and an mcon at every finger end on both poly bars, the g trunk over the
       lower bar with a via at every drain column, 20 metal4 bridges to the upper bar;
       Rg worked out from the drawing beside it in lna.spice
       (doc/notes/input-gate-resistance-drawn.md)
     - Rg = 1.29 ohm as drawn (at most 1.8 ohm). The noise bench prints Rg's share of
       F: 0.027 at tt and 0.032 at ss_hot. NF is 2.34 dB at tt and 2.99 dB at ss_hot.
       LVS and DRC clean (signoff/lna_core.toml).
     - answered
   * - X3
     - the merge counted x's diffusion twice (a dummy carried all 150.9 um2)
     - figures off by 0.26 dB of gain and 0.5 dB of S11
     - tools/merge_fingers.py holds each net's summed junctions to the drawn diffusion
       of Magic's node records; a dummy with source and drain on one net keeps only what
       the other devices leave (doc/notes/merge-dummy-diffusion.md)
     - Known-answer tests on a dummy sharing a diffusion and on refused cases
       (tests/test_merge_fingers.py). The cascode dummies now carry 0.87 um2 a finger.
       Every row was rerun and is met.
     - answered
   * - X6
     - Mb and Mc were islands of edge fingers, Mb's source 24 ohm of metal1 from vss
     - bias
     - M1 and Mb in one 180-finger row, Mb's pairs at M1's quarter points with their
       sources on M1's source strips (s); Mc between two dummies, its source on s too
       (doc/notes/mirror-edge-fingers.md). On s, Mb rectified M1's RF current and pulled
       M1's bias down at large inputs (low-range P1dB -7.83 dBm, ``make compression``),
       so Mb's gate is now held to s at RF by Rhold (2.03 kohm) and Chold (0.29 pF)
       (doc/notes/mirror-source-rectification.md, doc/notes/mirror-gate-hold-loop.md)
     - LVS match. M1's current, extracted (ac, node voltages) against schematic
       (headroom, --schematic): 4.750 / 4.750 mA at tt, 4.698 / 4.789 ss_hot,
       4.777 / 4.893 ss_cold, 4.729 / 4.610 ff_cold; the 2 % at the corners follows the
       merged netlist's m-fingers, not the drawing. With Mb's source on s as M1's is, M1
       now runs at the mirror's ratio: 0.24 mA more than before, so power_tt reads
       8.98 mW (8.54 mW before; row 12 mW, the plan's budget for this phase 8.7 mW).
     - answered; the 8.7 mW budget is exceeded by 0.28 mW
   * - X7
     - M1's ties reached vss through about 4.3 kohm
     - NF
     - tie strips metalled along their length with contacts every 0.34 um, and a p-tap
       ring round M1 (doc/notes/substrate-ties-body-noise.md)
     - DRC and LVS clean. ``make variants`` at tt: NF 2.342 dB with the body on vss (the
       extraction), 2.478 dB with the 50 ohm estimated from the drawing, 2.465 dB with
       the review's 700 ohm. 44 of the 50 ohm is substrate between the channel and ties
       held 1.4 um out by the gate bars that X2 needs.
     - answered as asked; the body network is in every row since Y3
   * - X4
     - S11 misses the -15 dB goal at the crossing ff, 1.62 V, 85 C, res and cap low
     - target
     - retune Ls, Cex and Lg on the whole extracted amplifier
     - S11 is now -14.83 dB (high) and -15.32 dB (low) at worst over the locked corners,
       without a retune.
     - open: "The on-chip amplifier drawn"
   * - X5
     - nothing bounded the voltage across devices under a strong input
     - reliability
     - benches/stress.sp: each range at its largest stated input (high range -22 dBm,
       where a gain control changes range; low range -10 dBm); 24 own rows, peak
       drain-source, gate-source and gate-drain voltage of M1 and of units A, B and C in
       both ranges, each at most 1.98 V; the blocker case as ``make blocker``
     - Every stress row is met at every corner; the largest is 1.73 V (drain-source of
       A and B, high range, ff_cold) and the off units' gate-drain reads at most
       1.73 V (low range, ff_cold). Blocker at tt (that run's record, since replaced by
       the records of Y8): the
       wanted tone loses 2.39 dB during a
       -10 dBm blocker and is back within 0.5 dB 1.6 ns after it, the resolution of the
       4.1 ns DFT; rfout swings 0.46 to 3.15 V (doc/notes/meas-blocker-recovery.md).
     - answered
   * - X8
     - parts of the model were set by hand or extrapolated
     - model
     - fits past P1dB at each corner, one input network, the low range compared
     - Partly met now: the saturation fit failed at ss_cold on the repaired core, and it
       now takes -10 dBm with the lower of -4 and 0 dBm past the stage's 1 dB point
       (doc/notes/model-saturation-level.md). model_gain 0.012 dB at worst;
       model_p1db_lo -6.62 dBm at ss_hot (limit -8 dBm); at tt the model's P1dB is
       within +0.69 dB (high range) and +0.75 dB (low range) of ``make compression``'s
       (doc/records/compression-model.md).
     - open: "The on-chip amplifier drawn"
   * - X9
     - the load is biased from a resistor off vdd
     - load
     - MG mirrored from a reference
     - not built
     - open: "The on-chip amplifier drawn"
   * - X10
     - no ESD at rfin; the ground return is unstated
     - input
     - the kit's diodes inside the match; the largest return inductance stated
     - not built
     - open: "The on-chip amplifier drawn"
   * - X11
     - enable figures unstated
     - datasheet
     - benches/enable.sp: own rows enable_settle (at most 2 us from en rising to a gain
       within 0.1 dB of its value 2.7 us after en) and disabled_current (the vdd pin
       with en low, at most 1 uA, from a transient); the reference stays sunk by Sb while
       en is low, which the datasheet states
     - enable_settle 1339 ns at tt, 1033 to 1675 ns over the corners (ss_hot the
       slowest); disabled_current 0.8 to 9.8 nA; the reference sunk with en low 107.8 to
       109.8 uA.
     - answered
   * - minor
     - IIP3 read where IM3 rose 2.78 dB/dB; README's cause of "met on the schematic";
       lumped.spice on the kit's inductors; ``make typical`` failed without NumPy
     - documentation and figure
     - IIP3 at a level with a slope of 3.0 +- 0.1 dB/dB (T5); README and
       lumped.spice corrected; ``make deps`` installs requirements.txt into build/venv,
       on which every make target and .ci/run run
     - IIP3 as T5. ``make deps`` and ``make bench-noise`` passed in a fresh clone with a
       Python 3.13 that had neither scikit-rf nor matplotlib nor pytest.
     - answered

Review of the plan for drawing the whole amplifier
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 12 25 28 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - P1
     - the off units' gate-drain voltage 1.978 V at ff_cold with no input, 2.34 V at
       -10 dBm
     - reliability
     - lna_casbias parks the off switched net on vpark, a diode of a unit's length in
       weak inversion (4.3 uA, 1 pF of MIM), through 8 um park switches; the
       make-before-break order stays (doc/notes/casbias-park-level.md)
     - vpark sits at 0.42 to 0.56 V over the corners; the stress rows' off-unit
       gate-drain voltage reads at most 1.73 V (low range at -10 dBm, ff_cold) and
       1.44 V (high range, ff_cold). settle_hilo and settle_lohi at most 70.3 ns,
       toggle_gain within 0.009 dB, step 11.87 to 12.31 dB with mismatch.
     - answered
   * - P2
     - the drawn gate resistance would be in no simulation of lna_onchip
     - NF
     - Rg and the strap's resistance in lna.spice outside the drawn cell
     - not built
     - open: "The on-chip amplifier drawn"
   * - P3
     - listing lna_onchip unmerged would time the benches out
     - CI time
     - merged extraction, one func timed first
     - not built
     - open: "The on-chip amplifier drawn"
   * - P4
     - a flat lna_onchip breaks the model bench and the probes
     - function
     - labelled nets, the model bench's cell lna_onchip
     - not built
     - open: "The on-chip amplifier drawn"
   * - P5
     - the stack's capacitor cannot be a MOS capacitor in inversion
     - settling
     - CNB stays MIM over the MOS reservoir; the reservoir at L <= 2 um
     - The new park level's capacitor CK is MIM for the same reason. The drawing is not
       built yet.
     - open: "The cascode-gate bias drawn"

Review of the repaired core
---------------------------

Figures from the sign-off run of the second repairs, ``signoff run signoff/lna.toml`` and
``signoff run signoff/lna_core.toml`` of ``.ci/run`` in a clean clone of 38d7f00, with lna_core extracted
with merged fingers and M1's body through its drawn resistance, and the other blocks
schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 20 12 25 28 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - Y1
     - ``make typical`` ran its 13 benches one after another (19 min 58 s on 8 cores) and
       its table dropped 28 rows
     - ecosystem
     - one ``signoff sim`` over every bench that a row reads, side by side with
       ``-j $(nproc)`` and one thread an ngspice run, each bench printed as it ends; the
       table built from the configuration's rows, a mismatch row at its nominal value
       marked so, and a row without a value fails the target
       (doc/notes/typical-serial-fixed-list.md)
     - ``make typical`` in a fresh clone of a762fd6 with an empty HOME on 8 cores: 4 min 10 s
       in all, 233 s of it simulation, 16.5 core-minutes; build/typical.md holds all 59
       rows of lna.toml and its locked limits, the step at its nominal value, marked so.
       A first cut with one ``signoff sim -j 8`` printed the benches only in the order
       asked for; one run a bench under ``make -j -O`` prints each as it ends.
     - answered
   * - Y2
     - with en low Sb sank the whole reference, 107.8 to 109.8 uA
     - reliability
     - a transmission gate at the ibias pin ahead of Rlvl, Rhold, R1 and Rf (a 512 um
       pfet at L = 0.18 um on enb in its own n-well, a 64 um nfet on en), in lna.spice
       so that the drawn core is not redrawn and the switch sits at the pin with the
       ESD of the next issue; the bench's reference is a pfet mirror from vdd (207 kohm,
       1 pF) with a probe at the pin (doc/notes/reference-switch.md)
     - Own row reference_off_current: 0.012 to 4.9 nA over the corners (limit 1 uA),
       beside disabled_current, 0.80 to 9.75 nA. Own row switch_drop: 2.0 to 66.7 mV
       over the corners (limit 150 mV), at most 74.5 mV at the crossings (sf, 1.62 V,
       -40 C, slow passives); the compliance left to the radio's source is at least
       0.677 V (ac, ss_cold and ss at -40 C with fast passives). enable_settle 1030 to
       1683 ns (limit 2000 ns); own row startup_current_peak, M1's current over 20 ns
       after en against its settled value, 1.000 at every corner (limit 1.05), so g, f
       and nbg come back without overshoot. sideband_bias_hi -70.5 to -73.9 dBc.
     - answered
   * - Y3
     - M1's body through the drawn ties cost NF and gain that no row saw
     - NF
     - the merged extraction carries M1's bulk on bm1 through the 48.55 ohm that
       tools/drawn_resistance.py solves from the GDS; taps in the row were weighed and
       not drawn: the 0.03 dB bound needs about 8 ohm, columns every four fingers, the
       row 30 um longer and a fifth more junction on x and s
       (doc/notes/body-network-against-taps.md; the old note corrected,
       doc/notes/substrate-ties-body-noise.md)
     - ``make variants`` at ss_hot: NF +0.158 dB and gain -0.185 dB at 48.55 ohm, +0.036 dB
       and -0.029 dB at 10 ohm, +0.122 dB at 700 ohm. Every row now sees it: nf_hi
       2.53 dB at tt and 3.22 dB at ss_hot (limit 5.0 dB; 2.34 and 2.99 dB before, of
       which about 0.05 dB comes from M1's lower current with the exact 100 uA
       reference of Y2), gain_hi 20.05 dB at worst.
     - answered; the on-chip amplifier's NF budget (2.5 dB at tt, 3.2 dB at worst) is
       already spent before the ESD diodes
   * - Y4
     - the mu rows read the output's loss (mu = 1/\|S22\| at the sweep's end)
     - stability
     - sp benches to 30 GHz; own rows k_hi, k_lo (K >= 1) and delta_hi, delta_lo
       (\|Delta\| < 1) over 0.1 to 30 GHz; the mu rows stay over 0.1 to 10 GHz
       (doc/notes/stability-mu-output-loss.md)
     - Least K 5.91 (high range) and 39.2 (low range), both at ff_cold; greatest
       \|Delta\| 0.99948 (ss_hot, at 30 GHz). mu_hi 1.0015 and mu_lo 1.0023 at worst.
     - answered
   * - Y5
     - the stress margin was thin off the locked corners
     - reliability
     - ``make crossings`` runs the stress bench at every crossing, with ff, 1.98 V, 85 C
       in both passives; ``make stress-levels`` bisects each range's largest input within
       the stress rows at every corner and crossing (doc/notes/stress-hot-fast-crossing.md)
     - ``make crossings``: the largest stress peak over the crossings is 1.865 V (B's
       gate-drain, low range, tt, 1.98 V, 85 C); at ff, 1.98 V, 85 C A's drain-source
       reads 1.75 V (high range) and B's gate-drain 1.80 V (low range), against 1.86 and
       1.90 V before. ``make stress-levels`` (doc/records/stress-levels.md): the least
       largest input is -18.1 dBm (high range) and -7.0 dBm (low range), both at tt,
       1.98 V, 85 C, so the stated -22 and -10 dBm hold everywhere with 3.0 dB or more;
       the high range at -10 dBm at ff, 1.98 V, 85 C puts 2.42 V across unit A and rfout
       at 2.96 V. Both are in the datasheet.
     - answered
   * - Y6
     - the IIP3 row was read where IM3 bends
     - linearity
     - levels -44, -40 and -36 dBm, the highest pair within 3.0 +- 0.1 dB/dB (a band of
       0.03 failed at ff_cold on the transient's scatter); the high range's IIP3 as the
       bench iip3_hi with an own row at -24 dBm, 2 dB under that range's largest input
       (doc/notes/iip3-small-signal-region.md)
     - Every corner reads both rows at -36 dBm. iip3_lo +0.37 dBm at tt and -0.87 dBm at
       worst (ss_cold), slopes 3.005 to 3.032 dB/dB; iip3_hi -2.15 dBm at tt, the worst,
       and -1.37 to -1.58 dBm elsewhere, slopes 2.933 to 3.023 dB/dB.
     - answered
   * - Y7
     - nothing tied Rg to the drawing
     - NF
     - ``make layout`` solves Rg from the GDS (tools/drawn_resistance.py: 176 fingers, 174
       contacts on each bar, 86 feeds, 20 bridges); tests/test_drawn_resistance.py fails
       when lna.spice's Rg is more than 5 % off; the text now says 20 bridges
       (doc/notes/input-gate-resistance-solved.md)
     - Rg 1.377 ohm from the GDS, 1.38 in lna.spice. Copies of the GDS read 1.59 ohm
       without the 86 upper contacts that X2 added and 1.69 ohm without the bridges, and
       both fail the comparison (tests). The review read 1.81 and 1.57 ohm for these
       cases; the solver feeds an uncontacted finger end along its poly bar from its
       neighbours.
     - answered
   * - Y8
     - the blocker's recovery was half stated
     - documentation
     - ``make blocker`` at tt and ss_cold records both recoveries and the shifts of vcas,
       cg_on, g and x (doc/notes/blocker-slow-recovery.md); no sink on vcas, since a
       faster return needs stack current beyond lna_casbias's budget and g's return
       through Rf and Cdc (0.21 us) would remain
     - Within 0.5 dB in 1.3 ns (tt) and 2.2 ns (ss_cold), within 0.1 dB in 108.5 ns and
       73.2 ns; vcas pumped +11.8 and +12.9 mV, back within half in 44 and 46 ns; g
       +2.6 and +1.9 mV, still 1.4 and 1.2 mV high 200 ns after the blocker
       (doc/records/blocker-extracted-tt.md and -ss_cold.md).
     - answered
   * - Y9
     - the match sits below the band at a crossing
     - target
     - the retune of "The on-chip amplifier drawn"
     - not built
     - open: "The on-chip amplifier drawn"
   * - minor
     - datasheet gave corner standby currents as the part's, and ibias 0.8 to 1.2 V under vdd
     - documentation
     - fast hot leakage stated; pin range from compliance
     - ac: 0.677 to 1.217 V
     - answered

CI time of this issue: ``.ci/run`` in a clean clone of 38d7f00 with an empty HOME and
../shared beside it, on 8 cores, was green in 12 min 9 s of wall time and 72.6
core-minutes (user 71.6, sys 1.0): pytest 257 passed and 1 listed xfail, SIGNOFF PASS on
signoff/lna_core.toml and signoff/lna.toml with both faults of each caught. An earlier
clean-clone run of b56a717, with another job on four cores beside it, took 19 min 31 s and
80.8 core-minutes. Clean-clone runs of the two commits after it (a helper of
tools/drawn_resistance.py folded, figures unchanged; post_blocker's means from one running
area) were green: ae52a5f in 12 min 57 s and 77.2 core-minutes, d2debd7 in 13 min 28 s and
79.1 core-minutes.

Review of the plan for the second repairs and the modes
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 12 25 28 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - Q1
     - an nfet gated from en cannot switch the reference
     - function
     - a transmission gate, its pfet on enb in its own n-well; a pfet alone dropped
       165 mV at sf, 1.62 V, -40 C, and its n-well on vdd doubled the drop at ss_cold
     - switch_drop at every corner (at most 66.7 mV) and at the crossings (at most
       74.5 mV); enable, power and ac at every corner (Y2)
     - answered
   * - Q2
     - half the current cannot hold 3.5 dB
     - NF
     - lp's current from an NF sweep at ss_hot
     - not built
     - open: the low-power mode
   * - Q3
     - lp would slow start-up past its row
     - function
     - icas unchanged in lp
     - not built
     - open: the low-power mode
   * - Q4
     - the new benches would break CI's time
     - CI time
     - each _lp row at the corner where it binds; the cascade bench outside CI
     - not built; this issue's CI time is in the line above
     - open: the low-power mode
   * - Q5
     - Friis gives the DSB figure, the anchor is SSB
     - documentation
     - SSB and DSB from the cascade bench
     - not built
     - open: the mixer under its LO
