# Metalled ties and a ring leave M1's body noise in place

**Seen.** M1's substrate ties reached vss through about 4.3 kohm of li (the review's
X7). With the ties metalled along their length, a contact every 0.34 um, and a p-tap ring
round M1, the body network estimated from the drawing is 50 ohm, yet NF at tt reads
2.482 dB with it against 2.346 dB with the body tied straight to vss (`make variants`,
noise at tt, extracted core); 700 ohm reads 2.470 dB.

**Cause.** Below the junctions' reactance at 2.45 GHz, the body's noise reaches the drain
through gmb and grows with the resistance, (gmb/gm)^2 R/Rs, about 0.036 of F at 50 ohm.
Of the 50 ohm, 44 are the p-substrate (4.4 kohm/sq in the kit's extract style) between
the channel and the ties, which sit 1.4 um from the diffusion beyond the gate's poly and
metal1 bars; the ties' metal and contacts are the other 6.

**Fix.** Not found within the drawing: the gate bars, which X2 needs on both ends of the
fingers, hold the ties 1.4 um out. Left open: ties inside the array (strips of p-tap
between finger groups) or a thinner gate bar with the tie nearer, each to be weighed
against the g capacitance it adds.
