# A plain diode Mb in lna_mirror left M1 23 % short of its current

**Seen.** A scratch mirror bench had I_REF 100 uA with the bench's 200 kOhm || 1 pF from
vdd, and an M1 stand-in of 352/0.15 with nf=176 and its drain at 0.45 V. With Mb as a
plain diode (drain = gate = ibias), I_M1 read 3.57 mA at tt, 3.80 mA at ss 1.62 V 85 C
and 3.25 mA at ff 1.98 V -40 C, against N x I_REF = 44 x 105 uA = 4.62 mA.

**Cause.** Mb's Vds was its Vgs (0.79 V), while M1's is V(x) (0.45 V). At L = 0.15 um a
device at 12.5 uA/um has gm/gds ~ 14 and gm/ID ~ 12.6 /V (tools/size.py), so
dI/I ~ (gm/ID)/(gm/gds) x dVds ~ 0.9 /V x 0.34 V ~ 30 %.

**Fix.** Rlvl (res_high_po w 0.69 l 6.2, about 3.4 kOhm) between ibias (Mb's gate) and
Mb's drain drops I_REF x Rlvl ~ 0.36 V, so Mb's Vds is 0.45 V at tt, as M1's is. The
same bench then reads I_M1 = 4.62 mA at tt, 4.80 mA at ss 1.62 V 85 C, 4.32 mA at ff
1.98 V -40 C and 4.55 mA at ss 1.62 V -40 C. The remaining spread follows Rlvl's
resistor corner and Mb's Vgs, and the match holds only while V(x) stays near 0.45 V,
which lna_casbias sets.
