* lna_cascode
.subckt lna_cascode x out vdd cg_on cg_hi cg_lo vss

* seven equal units, each its own instance and mismatch draw (m would share one)
* unit W = 352/4 um (M1's width over four), 44 fingers of 2 um
* L = 0.3 um so that eps = unit gds * Z_L <= 0.03, because A alone in the
* low range loses the boost of the other three: step = 12.04 + 6.5 * eps dB
* drawn as pairs of fingers around one drain, so each unit's drain and
* source both come to 22 strips of 2 x 0.29 um

* on in both ranges
XA  out cg_on x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}

* high range: with A, 4/4 of the signal current to out
XB1 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}
XB2 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}
XB3 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}

* low range: 3/4 of the current to the supply, so x and the match stay put
XC1 vdd cg_lo x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}
XC2 vdd cg_lo x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}
XC3 vdd cg_lo x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={22*2*0.29} pd={22*2*(2+0.29)} ps={22*2*(2+0.29)}

.ends lna_cascode
