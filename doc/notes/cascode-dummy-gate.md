# The cascode's end dummies failed LVS with their gates on vss

**Seen.** signoff lvs on the first cut of lna_core_cas found four nfet_01v8 in the layout
against three in the schematic. Port x had two more source/drain pins and vss one more
gate.

**Cause.** Each row of the cascode ends in one dummy finger, which shares its inner
diffusion with the first unit's source, so both its source and drain are x. With the gate
on vss the finger is an off device from x to x, and netgen compares it, because only a
device whose gate, source and drain are all on one net is dropped as a shorted dummy.

**Fix.** The dummy's gate pad is joined by metal1 to the two x stripes beside it, so the
finger is x on every terminal but the body. LVS then matches (7 devices, 7 ports), and
the extracted netlist keeps the four dummies as x-x-x devices, so their capacitance on x
is simulated.
