# Feeding M1's gate strap from every drain column tripled the g-s capacitance

**Seen.** The wire capacitance on g in the signoff extraction of lna_core_in was 33 fF
from g to s with the lower gate strap fed only from its ends. Fed from the g trunk
(metal3 under the s strap) at all 88 drain columns, it was 133 fF, against a Cex of about
65 fF.

**Cause.** Each feed column runs 4.5 um of metal2 between two source columns 0.16 um
away, and under the s strap. 88 of them add about 100 fF from g to s.

**Fix.** Eleven feed columns, one in eight, are placed 7.7 um apart. The strap segment
between two feeds is 0.96 ohm and, fed at both ends, adds about 0.08 ohm to its
16 fingers, so the strap adds well under 0.1 ohm to M1's gate resistance. The final cell
extracts to 54 fF from g to s, 61 fF from g to vss and 29 fF from g to x, 148 fF on g in
all. Of the g to x part, 14 fF comes from the upper gate strap (metal1, 1 um tall, crossed
by the 88 drain columns). A strap 0.5 um tall gives 23 fF, and no strap gives 15 fF but
leaves the fingers' top ends joined by poly only.
