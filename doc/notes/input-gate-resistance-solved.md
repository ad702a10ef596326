# M1's gate resistance by hand was 1.29 ohm, the drawing solves to 1.38 ohm

**Seen.** lna.spice held Rg = 1.29 ohm from hand arithmetic that counted 21 metal4 bridges
to the upper gate bar, while the drawing has 20. Nothing tied the value to the GDS. With
the upper contact row or the bridges removed, the core still passed DRC and LVS while its
gate resistance rose.

**Cause.** The hand arithmetic added the two bars' paths as if each finger's current
split evenly between its two ends, and it took the bridges and the bar joins in parallel
without the metal1 bar between them. The extraction is capacitance only, so no check saw
the gate's resistance.

**Fix.** tools/drawn_resistance.py traces net g in the GDS (klayout) and counts every
finger, the contacts at both poly bars, the feeds from the trunk and the bridges. It
builds the network of poly, li, metal1, the via stacks, the trunk's metal3 and metal4 and
the port column from the drawn shapes, with the sheets and contacts of the kit's
extract style, and solves it (numpy) with each finger as a uniformly loaded line. It reads
174 contacts on each bar, 86 feeds and 20 bridges, and Rg = 1.377 ohm. `make layout`
writes the figure to build/layout/lna_core.drawn.txt, and lna.spice now holds 1.38 ohm.
tests/test_drawn_resistance.py fails when lna.spice's Rg and the drawing differ by more
than 5 %. With the 86 contacts that the repair added on the upper bar removed, the tool
reads 1.59 ohm, and with the bridges removed it reads 1.69 ohm. Both copies fail that
comparison. NF at tt reads 2.482 dB with Rg and 2.369 dB without it (`make variants`,
extracted core, body as drawn).
