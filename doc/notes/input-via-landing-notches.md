# Via landings wider than their wire left notches that failed spacing

**Seen.** signoff drc on lna_core_in flagged met3.2 at the right end of the s strap, and
met2.2 between the two via2 of each gate-feed column (352 markers in Magic).

**Cause.** A via2 lands on 0.32 x 0.37 um of metal2 and 0.33 um of metal3. On a 0.28 um
metal2 column, two landings 0.5 um apart leave a 0.13 um gap beside the column, and the
last source column's metal3 landing stood 0.02 um past the end of the s strap. The
spacing rules judge both notches as gaps between separate shapes.

**Fix.** Columns that carry via2 are 0.32 um wide, as wide as the landing, and the s
strap runs 0.2 um past the last column.
