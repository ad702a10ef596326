# The IIP3 row was read at -27 dBm, off the cubic law

**Seen.** The iip3 row took its figure at -27 dBm, where IM3 rose only 2.78 dB/dB up to the
second run at -24 dBm (tt). Review note: 2.97 dB/dB between -35 and -30 dBm, and the figure
0.3 dB optimistic. In 3 dB steps from -36 to -24 dBm at ss_hot, IM3 rose 2.98, 2.96,
2.88 and 2.79 dB/dB (reltol 1e-4). At tt it rose 3.02 from -36 to -33 dBm and 2.84 from
-33 to -30 dBm.

**Cause.** The terms above the third order bend IM3 away from 3 dB/dB, first at -30 dBm
at tt. At the default reltol, the transient also read the IM3 tone at -24 dBm 0.36 dB
high at ss_hot. That made the slope from -30 to -27 dBm 2.93 instead of 2.88. At -30 dBm
and below the two tolerances agree within 0.06 dB.

**Fix.** The bench runs -36, -33 and -30 dBm at reltol 1e-4. post_iip3 reads the row at
the upper level of the highest adjacent pair, 3 to 5 dB apart, whose IM3 rises
3.0 +- 0.1 dB/dB. It prints that level and slope and every pair's slope. When no pair
qualifies, or every level lies within 20 dB of the floor, it prints nothing and the row
fails. The floor is no obstacle at these levels. It is the settling of the operating point
after the tones start, and it falls with the tones in dBc as IM3 does: it stood 25.5 dB
under the IM3 tone at each level at 400 ns (ss_hot).
