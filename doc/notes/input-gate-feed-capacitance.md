# Feeding M1's gate strap from every drain column tripled g-s capacitance

**Seen** (signoff extract of lna_core_in, wire capacitance on g): with the lower gate
strap fed only from its ends, g to s was 33 fF; fed from the g trunk (metal3 under the s
strap) at all 88 drain columns, 133 fF, against Cex of about 65 fF.

**Cause.** Each feed column runs 4.5 um of metal2 between two source columns 0.16 um away,
and under the s strap; 88 of them add about 100 fF from g to s.

**Fix.** Eleven feed columns, one in eight, 7.7 um apart. The strap segment between two
feeds is 0.96 ohm and, fed at both ends, adds about 0.08 ohm to its 16 fingers, so the
strap adds well under 0.1 ohm to M1's gate resistance. Extracted with the final cell: g
to s 54 fF, g to vss 61 fF, g to x 29 fF, 148 fF on g in all. Of the g to x part, 14 fF
comes from the upper gate strap (metal1, 1 um tall, crossed by the 88 drain columns); a
strap 0.5 um tall gives 23 fF, and none gives 15 fF but leaves the fingers' top ends
joined by poly only.
