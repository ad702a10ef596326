# M1's body behind its ties costs NF and gain that the rows did not see

**Seen.** The merged extraction tied M1's bulk straight to vss, while the drawing reaches
vss from M1's body through about 50 ohm: the p-substrate between the channel and the
ties, which sit 1.4 um from the diffusion beyond the gate's poly and metal1 bars, then the
ties' contacts and metal. With that resistance NF rose by 0.133 dB and the high-range
gain fell by 0.158 dB at tt, and NF read 3.159 dB at ss_hot against 3.001 dB with the
body on vss (`make variants`, noise and ac at tt and ss_hot, extracted core). An earlier
version of this note said that the penalty grows with the resistance. It does not, because
700 ohm reads +0.123 dB at tt and +0.122 dB at ss_hot, less than 50 ohm.

| body to vss (variant of the merged extraction) | NF tt | gain tt | NF ss_hot | gain ss_hot |
|---|---|---|---|---|
| on vss | 2.349 dB | 24.946 dB | 3.001 dB | 20.426 dB |
| 2 ohm | +0.006 | -0.005 | +0.007 | -0.005 |
| 5 ohm | +0.015 | -0.012 | +0.018 | -0.014 |
| 10 ohm | +0.030 | -0.025 | +0.036 | -0.029 |
| 20 ohm | +0.059 | -0.055 | +0.072 | -0.065 |
| 48.55 ohm (as drawn) | +0.133 | -0.158 | +0.158 | -0.185 |
| 700 ohm | +0.123 | -0.669 | +0.122 | -0.680 |

**Cause.** The body resistance sits in series with M1's drain and source junctions, so x
and s each see a branch whose real part, R (wC)^2 / (1 + (wRC)^2), rises with R only while
R is well below the junctions' reactance at 2.45 GHz (some hundreds of ohm) and falls
beyond it. The branch takes signal from x and s, and it injects the resistor's own noise
there. At tt Rbody's own noise is 0.035 of the 0.053 rise in the noise factor (noise
bench, share of xdut.xcore's resistor), and the rest is the signal that the branch takes.

**Fix.** Every row now sees the body as drawn. tools/merge_fingers.py puts M1's bulk on
its own node bm1 and adds `Rbody bm1 vss`, with the resistance solved from the GDS by
tools/drawn_resistance.py (48.55 ohm, its arithmetic in the netlist's comment). Ties in
the row, which would give most of the NF back, were weighed and not drawn
(doc/notes/body-network-against-taps.md).
