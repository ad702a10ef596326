* lna_core: M1, the split cascode and the bias mirror, drawn as one cell
* (layout/lna_core.tcl); x is a port for probes
.include lna_input.spice
.include lna_cascode.spice
.include lna_mirror.spice
.subckt lna_core g s x out vdd ibias icas cg_on cg_hi cg_lo enb vss
Xin  x g s vss lna_input
Xcas x out vdd cg_on cg_hi cg_lo vss lna_cascode
* the mirror's s is Mb's source on M1's source strap
Xmir ibias g icas enb s vss lna_mirror
.ends lna_core
