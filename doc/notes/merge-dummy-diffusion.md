# The merged extraction counted x's diffusion twice

**Seen.** One cascode dummy, its gate, source and drain all on x, carried
as = 150.88 um^2 and ps = 1142.88 um in Magic's flat netlist: the whole of x's drawn
diffusion, on top of every finger's own share. The merge kept it, so x had 300 um^2 of
junction where 150.9 are drawn (a dummy of M1's row did the same with vss's 7.85 um^2).
Held to the drawing, the old layout read at tt gain_hi 25.49 dB against 25.23, s11_hi
-14.47 against -14.98 dB and nf 2.28 against 2.36 dB (`signoff sim signoff/lna.toml ac
sp_hi sp_lo noise --corner tt --samples 0`, extracted core).

**Cause.** When a device's source and drain are one net, Magic's device record gives one
terminal both strips' share and the other a zero length; ext2spice then falls back to the
node's total area for the empty terminal, the first time it meets that node.

**Fix.** tools/merge_fingers.py reads the .ext of the same extraction (`--drawn`): each
net's drawn diffusion comes from its node record, in the resist class that the kit's
technology file names for ndiff, and every net's junction sum is held to it. A device with
source and drain on one net keeps what the other devices leave (0.87 um^2 a finger for the
cascode dummies: the end strip and half the inner one), shared equally by the net's
dummies of one size. The merge fails where a net's sum differs from the drawing and no
dummy can take the rest, where dummies of two sizes share a net, and where a dummy sits in
a netlist merged without the .ext.
