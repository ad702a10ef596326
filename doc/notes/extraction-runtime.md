# Magic's flat extraction made the transients too slow for CI

**Seen.** With lna_core's layout key set and signoff's own extraction, which writes one
MOS line a finger (500 MOS lines in the core against 13 in its schematic),
`signoff sim signoff/lna.toml func --corner tt` was stopped by its 10-minute limit. A
stand-in netlist with every finger written out gave the same. The ripple bench ran
16 minutes before it was stopped, against 2.5 and 1.3 minutes on the schematic. Four
corners of func, four more for the planted fault, two ripple benches and the two-level
iip3 bench put the whole CI far past 30 minutes.

**Cause.** Every finger is its own BSIM4 instance with its own mismatch draw, so the
transient solves 30 times as many devices.

**Fix.** `make layout` extracts the core once more with Magic (layout/extract.tcl, with
the same options as signoff's, on the flattened cell), and tools/merge_fingers.py joins
the fingers of each device into one line with m, its junctions the fingers' sum, and
mult = m. The kit's mismatch term, which divides by sqrt(l w mult), is then that of the
whole area. signoff/lna.toml names the result as `extracted`. func then took 193 s at
tt. On it the ac bench reads 23.61 dB and a step of 11.613 dB, against 23.58 dB and
11.613 dB on signoff's per-finger netlist (both at tt, on the same layout).
signoff/lna_core.toml simulates the same netlist, so that its run holds it to the
schematic (netgen reports that the circuits match uniquely) and to Magic's capacitance
(1032 fF, the same as signoff's own extraction). step_core at tt with 20 mismatch samples
reads 11.54 to 11.69 dB on it and 11.50 to 11.63 dB on signoff's per-finger netlist, with
the same spread (sigma 0.037 dB), so mult carries the mismatch of the whole area.
