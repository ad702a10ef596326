# The op's cgg in the gm/ID tables left out the overlap capacitances

**Seen.** For nfet_01v8 with W = 20 um (10 x 2 um) and L = 0.15 um at Vgs = 0.8 V,
Vds = 0.4 V and tt, the op's `cgg` read 15.05 fF, while an .ac run of the same device
(gate current over w) read 24.8 fF. A table on `cgg` alone read Cgg/W = 0.75 fF/um there,
so its fT was 1.65 times too high, and 1/(3 w Rs Cgg/W) with it works out to 577 um
instead of the 352 um that size.py prints from the total.

**Cause.** In ngspice's BSIM4 the op values cgg, cgs, cgd and cgb are the intrinsic
charge derivatives. The overlaps (cgso = cgdo = 4.93 fF here, 0.246 fF/um) are separate
instance values, and a .dc sweep does not save cgso and cgdo.

**Fix.** tools/gmid.py steps Vgs as a loop of operating points and reads cgso, cgdo and
cgbo at each. It writes the total Cgg = cgg + cgso + cgdo + cgbo (15.05 + 9.85 = 24.9 fF,
as the .ac run gives), Cgs = -cgs + cgso and Cgd = -cgd + cgdo, and fT = gm/(2 pi Cgg)
with the total. The intrinsic part stays in column cggi_w.
