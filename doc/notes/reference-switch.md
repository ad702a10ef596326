# The reference switch dropped 165 mV at sf as a pfet, and leaked 11.7 uA at 0.15 um

**Seen.** The first cut of the switch at the ibias pin was a pfet on enb alone, 256 um
in 2 um fingers at L = 0.15 um, its n-well on its own source. The ac bench's operating
point (extracted core, the rest schematic) gave a drop of 16.5 mV at tt and 66.6 mV at
ss_cold, but 165 mV at the crossing sf, 1.62 V, -40 C, res and cap high, over the
150 mV allowed. A separate operating point of the switch alone, with its gate at 0 V,
its source on the pin at vdd and its drain at 0 V, gave 54 nA off at tt and 11.7 uA at
ff, 1.98 V, 85 C, over the 1 uA that the reference_off_current row allows.

**Cause.** The core's ibias node sits at 0.76 to 0.89 V, so at 1.62 V a pfet with its
gate at vss has about 0.95 V of Vsg, near its own threshold when cold. In this kit's
combined models the sf corner has the slow pfet and the fast nfet (an nfet of 2 um at
Vgs = Vds = 1 V gives 199 uA at sf and 110 uA at fs, -40 C; a pfet 7 and 34 uA), so sf
is the pfet's worst case, while the node itself sits lowest there (0.795 V), which takes
away more of its Vsg. With its n-well on vdd, the 0.7 to 1.2 V of back bias more than doubled
the drop at ss_cold for the same width. The pfet's off current at L = 0.15 um rises
steeply with supply and temperature, and falls steeply with length (0.18 um leaked 67
times less at ff, 1.98 V, 85 C, for the same width).

**Fix.** A transmission gate. The nfet (64 um, L = 0.15 um, gate on the en pin) is fast
exactly where the pfet is slow and brings the drop at sf to 74.5 mV. The pfet is 512 um
at L = 0.18 um, which holds its drop at ss_cold (66.7 mV) and cuts its off current to
0.35 uA at ff, 1.98 V, 85 C, and 0.55 nA at tt in the enable bench. Its n-well stays on
its own source, the pin, with the well's diode to the substrate (about 0.10 pF) as an
estimate in lna.spice: with the well on vdd the same gate dropped 166 mV at ss_cold
(operating point of the gate alone at the node's level). Over the four corners and the
seven crossings the drop is 2.0 to 74.5 mV and the compliance left to the radio's source
at least 0.677 V (ac bench).
