# The cascode's wiring on out and x was far above its estimate

**Seen.** The capacitance-only extraction of the first cut of lna_core_cas read 215 fF of
wiring on out and 281 fF on x, against 30 fF and 20 fF estimated in lna.spice.

**Cause.** Out's 88 drain stripes rose from the diffusion to a met2 line above the row,
and the x stripes beside them rose to their own line, so every out stripe ran beside two
x stripes for about 2 um beyond the diffusion. Inside the diffusion two neighbouring
stripes already hold 0.25 fF (an extraction of the bare generator cell), and the rise
doubled it. The x and vdd lines also sat beside the out line.

**Fix.** The x and vdd lines run over the diffusion, on via1 onto the stripes there, and
only out's stripes leave the device. Out fell to 155 fF (56 fF of it to x, 44 fF of that
inside the generator's cell) and x to 228 fF. The rest is the in-device stripe coupling
and the out lines themselves. On the 3.7 pF tank the 125 fF above the estimate moves the
resonance down by about 1.7 %, which the tank's retune after extraction takes up.
