# Mb and Mc were islands of edge fingers

**Seen.** Mb was two 2-finger islands 1 um outside M1's diffusion and Mc a one-finger
island, so every finger of the mirror was an edge finger while M1's were not, and Mb's
source returned to vss over about 24 ohm of metal1. No netlist shows it (sa = sb = 0).

**Cause.** The generator drew M1 as one device; the mirror was placed beside it.

**Fix.** M1 and Mb are one generated row of 180 fingers, Mb's two pairs at M1's quarter
points (fingers 44-45 and 134-135), their sources on M1's source strips and so on s
(lna_mirror has a port s). Mb's poly stays 0.21 um clear of M1's gate bars and joins its
pair below the row; its gate leaves by a metal1 lead to the column of the drain strip
beside it, whose gate feed gives way. Mc sits between two dummies with gates on vss; the
right one shares Mc's drain strip and is in the schematic (Mcdummy) for LVS.

M1's current on the extracted core (ac, from the drop across Rw_s less the reference's
current) against the schematic (headroom with --schematic), 2026-12-25:

| corner | extracted (mA) | schematic (mA) |
|---|---|---|
| tt | 4.769 | 4.769 |
| ss_hot | 4.714 | 4.806 |
| ss_cold | 4.792 | 4.910 |
| ff_cold | 4.751 | 4.631 |

The extraction is capacitance only, so the drawing cannot move a DC current: the 2 % at
the corners comes from the merged netlist writing M1 and Mb as m-fingers where the
schematic writes nf. The schematic with XM1 as w=2 m=176 and XMb as w=2 m=4 reads
4.723 mA at ss_hot (ac, run by hand on the bench's deck), against 4.714 mA extracted.
