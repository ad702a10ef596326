# Cf's top-plate via stack sat too close to its bottom plate

**Seen.** signoff drc on lna_core_in flagged capm.2b_a in KLayout (1.2 um from the bottom
plate to other metal3) and capm.11 in Magic (1.34 um from the MIM to unrelated metal3)
at the metal3 pad that takes f from the top plate (metal4) down to metal2. The pad was
1 um away, which clears the ordinary metal3 spacing of 0.3 um.

**Cause.** The MIM rules keep every unrelated metal3 1.2 to 1.34 um from the capacitor,
so the via3 to metal3 step of the top plate cannot sit beside the plate.

**Fix.** The top plates are led out on metal4 above the capacitor, and via3 sits 1.4 um
above the bottom plate's edge. The two 22.4 um units of Cf are joined the same way. With
nx 2 the generator draws both plates unconnected, each with a bottom-plate strip of
metal4 along its right edge, so a straight metal4 join of the top plates would short f to
vss. That generator call also puts its bounding box 25.46 um to the right of the plates
it draws, and the script offsets the placement by that amount.
