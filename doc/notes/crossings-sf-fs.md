# The crossings named sf and fs the wrong way round

**Seen.** tools/crossings.py described its sf crossing as "slow nfet, fast pfet" and its fs
crossing as the reverse, and paired each with the passives that make the range change
hardest. Sizing the reference switch showed the opposite. Operating points of 2 um
devices at -40 C on this kit's combined models give, with Vgs = Vds = 1.62 V at
L = 0.15 um, 928 uA for the nfet and 216 uA for the pfet at sf, against 805 uA and 297 uA
at fs. The switch's largest drop came at sf (doc/notes/reference-switch.md).

**Cause.** In this kit's combined library the sf section has the fast nfet and the slow
pfet. The descriptions had followed the opposite reading of the two letters, so the
crossing meant as slow nfets with slow passives ran slow pfets with slow passives, and the
one meant as the weakest recharge (slow pfets of the mirror, fast passives) ran fast pfets.

**Fix.** The crossings name the devices as the kit has them, and both sets of passives
run at sf and at fs, 1.62 V and -40 C. func and toggle run at sf with fast passives, the
weakest recharge. `make crossings` was rerun (doc/crossings.md).
