* lna_cascode: the split cascode of TULVAG, two gain ranges 12 dB apart.
* Ports: x (M1's drain), out (tank, loaded output), vdd, cg_on, cg_hi, cg_lo, vss.
*
* Seven equal units, each a separate instance so that each has its own mismatch
* draw (copies made with m would share one):
*   A      gate cg_on, drain out  (conducts in both ranges)
*   B1..B3 gate cg_hi, drain out  (high range)
*   C1..C3 gate cg_lo, drain vdd  (low range: steer 3/4 of the current to the supply)
* Four units conduct in both ranges, so x, M1 and the input match stay the same;
* the signal current to out is 4/4 (high) or 1/4 (low): step = 20*log10(4) = 12.04 dB
* plus about 6.5*eps dB, eps = unit gds * Z_L (R5).
* Unit size: W2/4 with W2 = M1's width (352 um) -> 88 um, 44 fingers of 2 um.
* L = 0.3 um (not the least length) so that the unit's gds * Z_L <= 0.03 (R5): in
* the low range unit A loses the boost of the other three and its output
* resistance sets the step's error.
.subckt lna_cascode x out vdd cg_on cg_hi cg_lo vss
XA  out cg_on x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
XB1 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
XB2 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
XB3 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
XC1 vdd cg_lo x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
XC2 vdd cg_lo x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
XC3 vdd cg_lo x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
+ ad={22*2*0.29} as={23*2*0.29} pd={22*2*(2+0.29)} ps={23*2*(2+0.29)}
.ends lna_cascode
