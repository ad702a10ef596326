# The cascode gates were not AC-grounded: 1.9 dB of gain and 0.5 dB of step lost

**Seen.** `make variants` at tt on the extracted core read a step of 11.59 dB against the
design-review target of 12.04 +- 0.3 dB, and halving the cascode-gate decaps moved it by
-0.45 dB against under 0.2 dB. The gain at 2.45 GHz was 23.80 dB (high range) and
12.21 dB (low range). A first reading put the loss on the change of Zin between the
ranges; that was a consequence, not the cause.

**Cause.** At 2.45 GHz each gate net of the split cascode was held by its decaps alone:
0.5 pF a unit gate, 130 Ohm. The drivers' switches to vcas (600 Ohm) did not help. The
core's coupling capacitance (out to x 56 fF, cg_lo to cg_hi 78 fF, cg_on to cg_hi 32 fF
in the extraction) and the units' Cgd and Cgs put signal on the gates, so the units'
gates moved with x and rfout. That took gain and shifted the two ranges differently.
In an ac variant at tt with the switches 2048 um wide (an ideal ground), the gain was
25.48 dB, the step 12.18 dB, and halving the decaps moved the step by 0.004 dB.

**Fix** (cells/lna_casbias.spice). The reservoir (24 pF, 2.7 Ohm at 2.45 GHz) is the AC
ground. The switch of the on net, XSWH or XSWL, is 256 um wide (19.5 Ohm at tt), and
MPON, which ties cg_on to vcas outside the make-before-break window, is 128 um (39 Ohm).
The widths come from a sweep of ac variants at tt without the stoppers below. With
MPON at a third of the switches' width (384 and 128 um, 768 and 256 um), the step was
12.33 and 12.27 dB. With MPON as wide as the switches, it was 11.52 dB at 128 um and
11.90 dB at 256 um.

**Second failure on the way.** With the gates on the reservoir alone (switches 512 um,
MPON 256 um), mu_hi read 0.99999 at 10 GHz at tt (row missed; 1.00027 before). The
gate impedance had been the output's only loss at 10 GHz, where rfout is nearly
lossless. A 20 Ohm poly stopper (sky130_fd_pr__res_generic_po, w 4.8 um, l 2 um) now sits
between each gate net and its switch and decaps. It gives mu_hi 1.0006 and mu_lo 1.0008
at tt (1.00014 and 1.00059 without the stoppers at 256 and 128 um). The stoppers add
0.02 of noise factor (NF 2.47 dB at tt).

**Kit trap.** In the kit's combined library, sky130_fd_pr__res_generic_po is a
subcircuit. An R instance of it ran at a corner without samples but failed in every
mismatch sample ("unknown parameter"), so the stoppers are X instances.

**Result** (ac and variants at tt, extracted core): gain 25.68 dB high and 13.61 dB low,
step 12.077 dB. Tank Q 7 and Q 13 move the step by -0.118 and +0.117 dB. Halving the
decaps moves it by +0.013 dB. The whole sign-off run has every row at every corner
(doc/results-extracted.md).
