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

Mc's source went onto s as well, so that it stays a copy of Mb: on vss it sat 4.7 mV
below Mb's source and sank 35.6 uA at tt instead of 33.5, and the model's low-range P1dB
at ss_hot read -7.76 dBm against -7.34 dBm with Mc on s (`signoff sim signoff/lna.toml
model --corner ss_hot --samples 0`, extracted core; limit -8 dBm).

M1's current on the extracted core (ac, from the drop across the tank's series
resistance, which carries all of it in the high range) against the schematic (headroom
with --schematic), 2026-12-24:

| corner | extracted (mA) | schematic (mA) |
|---|---|---|
| tt | 4.750 | 4.750 |
| ss_hot | 4.698 | 4.789 |
| ss_cold | 4.777 | 4.893 |
| ff_cold | 4.729 | 4.610 |

The extraction is capacitance only, so the drawing cannot move a DC current: the 2 % at
the corners comes from the merged netlist writing M1 and Mb as m-fingers where the
schematic writes nf. The schematic with XM1 as w=2 m=176 and XMb as w=2 m=4 reads
4.708 mA at ss_hot (ac, run by hand on the bench's deck), against 4.698 mA extracted.
