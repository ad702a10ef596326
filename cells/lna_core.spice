* lna_core: the drawn core of TULVAG (issue 2 draws it): the input device M1, the
* split cascode and the bias mirror with its filter. A leaf for sign-off: its
* three blocks are included here and it is listed as one cell.
* Ports: g (M1's gate: Lg, Cex and the bias resistor Rf meet here), s (M1's source,
* to Ls), x (M1's drain and the cascodes' sources; a port for its wire load and
* probes), out (loaded output), vdd, ibias (reference current in), icas (copy of
* the reference, to lna_casbias), cg_on cg_hi cg_lo (cascode gates), enb (high =
* disabled), vss.
.include lna_input.spice
.include lna_cascode.spice
.include lna_mirror.spice
.subckt lna_core g s x out vdd ibias icas cg_on cg_hi cg_lo enb vss
Xin  x g s vss lna_input
Xcas x out vdd cg_on cg_hi cg_lo vss lna_cascode
Xmir ibias g icas enb vss lna_mirror
.ends lna_core
