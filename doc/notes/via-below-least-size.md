# A via drawn below its least size passes DRC and leaves the net open

**Seen.** With the out lines of lna_core_cas narrowed to 0.6 um, DRC was clean in Magic
and KLayout, but LVS found two cascode units with their drains off out.

**Cause.** The met2-to-met4 stack sized its via3 from the line, 0.3 um tall against the
least 0.32 um. Magic flags that in the .mag, but its GDS holds no via3 cut at all, and
signoff judges the GDS, where nothing is left to flag. The met4 strap simply no longer
touches the line.

**Fix.** The stack paints a fixed met3 pad of 1 x 1 um with via3 on the pad, and only
via2 follows the line's height. With the pad kept at 1 um, the out line passes again.
