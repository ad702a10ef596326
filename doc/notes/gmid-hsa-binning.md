# Multi-finger devices in the gm/ID tables were binned by their total width

**Seen.** The first tables (nf = 10 x 2 um) and the first mirror bench were run with
plain `ngspice -b` and no start-up file. At Vgs = 0.79 V, Vds = 0.45 V and L = 0.15 um
the current per um was 10.0 uA/um for W = 2 with nf = 1, 8.8 for W = 4 with nf = 2 and
13.0 for W = 8 with nf = 4. The same fingers gave three currents.

**Cause.** ngspice bins BSIM4 models by the total W unless `set ngbehavior=hsa` is set.
The kit's `libs.tech/ngspice/spinit` sets it and asks to be copied to `.spiceinit`, and
signoff writes it into its own `.spiceinit`. With it, all three read 10.0 uA/um.

**Fix.** tools/gmid.py writes `set ngbehavior=hsa` and `set ng_nomodcheck` into a
`.spiceinit` in each run folder and records `ngbehavior=hsa` in each CSV's first line.
size.py rebuilds a table that lacks it. After the fix M1's Vgs at 12.5 uA/um moved from
0.790 to 0.811 V and the power-constrained optimum from 348 to 352 um (176 fingers).
Any deck of the project that is run by hand with multi-finger devices needs the same
start-up file.
