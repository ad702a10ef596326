# The cascode gates were not AC-grounded: 1.9 dB of gain and 0.5 dB of step lost

**Seen.** `make variants` at tt on the extracted core read a step of 11.59 dB. The
design-review target is 12.04 +- 0.3 dB. Halving the cascode-gate decaps moved the step
by -0.45 dB, where the target is under 0.2 dB. The gain at 2.45 GHz was 23.80 dB in the
high range and 12.21 dB in the low range. A first reading blamed the change of Zin
between the ranges. That change was a consequence, not the cause.

**Cause.** At 2.45 GHz only its decaps held each gate net of the split cascode: 0.5 pF
a unit gate, which is 130 Ohm. The drivers' switches to vcas (600 Ohm) did not help. The
core's coupling capacitance put signal on the gates, and so did the units' Cgd and Cgs.
The extraction has out to x at 56 fF, cg_lo to cg_hi at 78 fF and cg_on to cg_hi at
32 fF. The units' gates therefore moved with x and rfout. This cost gain and shifted the
two ranges by different amounts. An ac variant at tt put ideal grounds on the gates
(switches and MPON 4096 um wide). It read a gain of 25.48 dB and a step of 12.18 dB, and
halving the decaps then moved the step by 0.004 dB. Over the four corners the ideal
grounds gave a step of 12.08 to 12.18 dB.

**Attempts** (ac and sp variants on the extracted core):
1. The on net's switch and MPON widened, so that the gates sit on the reservoir. In
   this design the reservoir is 24 pF, 2.7 Ohm at 2.45 GHz. At tt the step followed
   the ratio of the two widths. With MPON at a third of the switches' width it was
   12.27 to 12.33 dB, and with both equal it was 11.52 to 11.90 dB. mu_hi fell to
   0.99999 at 10 GHz at tt with the switches at 512 um and MPON at 256 um (row missed;
   it was 1.00027 before). The gate impedance had been the output's only loss at
   10 GHz, where rfout is nearly lossless.
2. 20 Ohm poly stoppers between each gate net and its switch and decaps. This gave mu
   1.0004 to 1.0010 over the corners and a step of 12.08 dB at tt. Over the corners, though, the step
   ran from 11.30 dB (ss_hot) to 12.67 dB (ff_cold) with mismatch. That was wider than
   before, because the gates' impedance now set the step and it follows the pfet and
   poly corners. A whole sign-off run had every row met. The design was not kept.
3. Kept: no stoppers, with the loss at 10 GHz on rfout instead. A snubber of 100 Ohm
   behind 0.1 pF (7 x 7 um MIM) runs from rfout to vdd, and Ctank is 30.1 um a side in
   place of 30.5 um, which puts the gain's peak back at 2.45 GHz.

**Fix** (cells/lna_casbias.spice, cells/lna.spice). XSWH and XSWL are 512 um (9.7 Ohm
at tt) and MPON is 256 um (19.5 Ohm). The reservoir is 25 pF. A switched net takes
3.51 pC in a range change (func at tt with no RF tone, so the net is 2.49 pF), and the
reservoir is 10.1 times that. The snubber and the retuned Ctank are in lna.spice.

**Kit trap.** In the kit's combined library sky130_fd_pr__res_generic_po is a
subcircuit. An R instance of it ran at a corner without samples but failed in every
mismatch sample with "unknown parameter". Instances of it are X instances.

**Result** (tt, extracted core; `make variants` and `signoff sim` at tt): the gain is
25.22 dB high and 13.03 dB low, and the step is 12.198 dB. Tank Q 7 and Q 13 move the
step by -0.064 and +0.064 dB. Halving the decaps moves it by +0.038 dB. mu_hi is 1.0019
and mu_lo 1.0025, and NF is 2.36 dB (2.46 dB before).
