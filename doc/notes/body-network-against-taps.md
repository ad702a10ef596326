# M1's body: the drawn network in every row, not taps in the row

**Seen.** M1's body reaches vss through 48.55 ohm as drawn, which costs 0.158 dB of NF and
0.185 dB of gain at ss_hot, where nf_hi binds (doc/notes/substrate-ties-body-noise.md).
Two answers were weighed. The first keeps the drawing and lets every row see the body
network. The second brings p-taps into M1's row until the network moves NF and gain by
0.03 dB or less at ss_hot.

**Cause.** The variant runs put the bound of the second answer at about 8 ohm, since NF
rises by 0.036 dB at 10 ohm and 0.018 dB at 5 ohm at ss_hot. The ties above and below the
row cannot get there, because the gate bars hold them 1.4 um out, so the substrate alone
is 4400*(1.4 + 2/6)/86.7 = 88 ohm a side. Taps in the row need columns between finger
groups. With the 2 um row collected at both ends of a group of length Lg, the sheet gives
4400 Lg^2 / (12 * 2 * 86.4) ohm, and each 2 um column holds five contacts (117 ohm).
Columns every four fingers (Lg 1.92 um, 44 columns) give 7.8 + 2.7 ohm, and 8.5 ohm in
parallel with the ties. Every column turns a shared 0.33 um strip into two 0.29 um end
strips plus a butted tap of about 0.41 um. That adds about 0.7 um a column, so the row
grows by about 30 um to about 118 um. The core would then be about 148 um wide against its
budget of 150 um, with Mc and the switches still beside the row. The 88 new end strips add
about a fifth to the junction area on x and s, and that area is what the body network
loads. Half of M1's fingers would also become edge fingers, while Mb's must stay interior
(doc/notes/mirror-edge-fingers.md). Each column also needs its own metal2 path past the
trunk and the s strap to a vss track. This arithmetic was worked out from the drawing's
rules. The taps were not drawn or simulated.

**Fix.** The network stays as drawn and every row sees it. The merged extraction carries
M1's bulk on bm1 and `Rbody bm1 vss 48.55`, solved from the GDS, and signoff's pex check
accepts it. The rows read NF 2.482 dB at tt and 3.159 dB at ss_hot (limit 5.0 dB), and
gain 24.789 dB and 20.240 dB (limit 12 dB), on `signoff sim signoff/lna.toml noise ac
--corner tt` and `--corner ss_hot`, with the extracted core and Rg 1.38 ohm.
