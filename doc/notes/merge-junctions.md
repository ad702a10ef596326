# Magic's "merge conservative" dropped junction area

**Seen.** The first project extraction (ext2spice with `merge conservative`) read
23.97 dB of high-range gain at tt, where signoff's per-finger netlist of the same layout
read 23.58 dB. Its wiring capacitance matched within 2 %, but the drain and source areas
did not. 152 um^2 of diffusion on x, which Magic gives to one dummy finger, had gone, and
the hierarchical extraction had spread the junctions of out and vdd differently again
(76.6 against 51.0 um^2 on out).

**Cause.** `merge conservative` keeps the first finger's ad and as and multiplies them by
m, so a finger that carries a node's remaining area is lost in the merge. Extracting the
generator cells apart from the core moves the junction share between them.

**Fix.** layout/extract.tcl flattens the core before extracting, as signoff does, and its
totals then equal signoff's to the digit. tools/merge_fingers.py merges the fingers
itself. The group's ad, as, pd and ps are its means, so m times them is the drawn total,
and a finger drawn the other way round adds its drain to the drain side. Gain and step
then agree with the per-finger netlist within 0.03 dB.
