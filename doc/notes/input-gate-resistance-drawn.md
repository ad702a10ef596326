# M1's gate as first drawn was 2.9 ohm, not the 1.03 ohm simulated

**Seen.** The generator contacts each finger at one end only, alternating top and bottom
(176 licons in all); the upper metal1 gate bar joined the lower one only at the row ends,
and the lower bar was fed from the trunk by 11 single via1 cuts. The design review worked
this out at 2.9 ohm (NF 2.51 dB at tt) while lna.spice held 0.73 + 0.3 ohm.

**Cause.** The estimate assumed both ends of every finger contacted and bars of no
resistance; feeding the lower bar from every drain column had been dropped because each
metal2 feed ran 4.5 um beside two source columns (doc/notes/input-gate-feed-capacitance.md).

**Fix.** layout/lna_core.tcl adds a licon and an mcon at every bare finger end on both
poly bars (174 contacts at each end of M1; the two fingers beside each Mb pair take their
neighbour's), puts the g trunk (metal3 and metal4) over the lower bar, so that every drain
column's feed is a via1 and a via2 stacked on the bar and no feed runs beside a source
column, moves the s strap below the trunk, and feeds the upper bar by a metal4 bridge over
every eighth source strip (21 bridges). g enters the trunk at its middle in metal4, across
the s strap's metal3. cells/lna.spice works Rg out from the drawing at 1.29 ohm, with the
port column and the trunk in it (Rw_g folded in). The extracted g net went from 148.8 to
179.4 fF: g-s 53.9 to 68.2, g-x 29.4 to 37.8 (3.5 fF of it from the bridges' via stacks
beside the drain columns, the rest from the contact bars), g-vss 61.2 to 68.8, and
still none to out. At tt the
new drawing reads nf 2.35 dB, s11 -14.68 / -15.67 dB and gain 25.00 dB with Rg 1.29 ohm,
no retune of Lg or Cex (`signoff sim signoff/lna.toml ac sp_hi sp_lo noise --corner tt
--samples 0`, extracted core).
