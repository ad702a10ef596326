# Single-finger nfets in lna_core_in failed met1 width, spacing and area

**Seen.** signoff drc on the first cuts of the M1 and mirror part of layout/lna_core.tcl
flagged met1.1 slivers at the gate pads of Mc, Sb, Sf and Sg. Later cuts showed met1.2
and met2.2 between the two via landings of each of them, and met1.6 on a pad that no wire
touches.

**Cause.** The generator draws a single finger narrower than one finger of an array. Its
contacts are 0.44 um apart instead of 0.48 um, and its gate sits 0.365 um from the
diffusion's edge instead of 0.385 um. Wires placed by the array's pitch missed the pad by
0.02 um and left slivers. Two via landings of 0.32 um on contacts 0.44 um apart leave
0.12 um, under the 0.14 um rule. A single finger also has gate pads at both ends, and the
unused pad is 0.067 um², under the least area of 0.083 um².

**Fix.** The script places single fingers by their own geometry (contacts at 0.145 and
0.585 um, gate at 0.365 um) and lands vias there on 0.26 um of metal, which still holds
via1's 0.03 um overlap in the other direction. The unused pad grows by 0.13 um away from
the diffusion.
