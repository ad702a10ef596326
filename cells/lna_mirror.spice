* lna_mirror: the bias mirror with its supply-ripple filters
*
* Mirror: Mb (gate on ibias) copies I_REF into M1 with N = W1/Wb = 176/4 = 44
* (tools/size.py: nfb = ceil(nf1 I_REF / 4.8 mA) = 4, I_M1 = 4.4 mA). Same 2 um
* fingers and L = 0.15 um as M1, so both sit at 12.5 uA/um, Vgs ~ 0.81 V at tt.
* Mb's drain is not on its gate: Rlvl drops I_REF * Rlvl ~ 0.36 V so that Mb's Vds
* (0.45 V at tt) matches M1's (V(x) ~ 0.45 V). With the plain diode Mb's Vds was its
* Vgs (0.79 V) and M1 ran 23 % low at tt (gm/gds ~ 14 at L = 0.15;
* doc/notes/mirror-vds-mismatch.md).
*
* Filters, two of them from Mb's gate node:
*  - to M1's gate: Rf (20 kOhm) into g, whose capacitance to ground is the input DC
*    block Cdc (10 pF, through Lg and the 50 ohm source) with Cgs and Cex: pole
*    1/(2 pi * 20k * 10.4 pF) = 0.77 MHz (<= 1 MHz), tau = 0.21 us (<= 0.3 us).
*    Rf >= 20 kOhm keeps its noise share small.
*  - to Mc's gate: R1 (100 kOhm) into f with Cf (2 pF): 0.8 MHz, tau 0.2 us.
*  The plan chained them (Mb -> R1 -> f -> Rf -> g); in the whole circuit g carries
*  Cdc, so the chain's time constant was (R1 + Rf) * Cdc ~ 1.2 us and the enable
*  start-up took over 5 us (doc/notes/mirror-startup-cdc.md).
* Mc, a copy of Mb's unit (one 2 um finger, its own instance), gate on the filtered
* node f, sinks I_REF/4 ~ 25 uA from icas (25 to 32 uA on the bench below, its
* Vds being V(icas), not 0.45 V).
*
* Disable (enb high): Sb pulls ibias low (I_REF is sunk by Sb, Mb is off), Sf pulls
* f low (Mc off), Sg pulls g low (M1 off, g < 50 mV). With enb low all three are off;
* Sg is one minimum device (0.42 um) so that it adds < 1 fF and no leakage path of
* note to the RF gate.
*
* res_high_po: 325 ohm/sq body + head; w in um. Lengths scaled from an op run of the
* kit's model at tt, 27 C (w=0.35: l=106.7 gave 107.1 kOhm, l=20.55 gave 21.4 kOhm;
* w=0.69 l=7 gave 3.82 kOhm).
* Bench (a scratch deck outside benches/), run on the earlier chained filter (Rf
* from f) with no Cdc on g, so its settle column is not the whole circuit's (func
* bench: settled by 2 us):
* I_REF 100 uA with 200 kOhm || 1 pF from vdd, M1 stand-in
* 352/0.15 nf=176 at Vds 0.45 V, icas into a pfet diode 4/0.5 from vdd.
*   corner                        I_M1     I_cas    V(g)     settle 1%  16 MHz at f / g
*   tt 1.80 V 27 C                4.62 mA  27.9 uA  0.811 V  1.14 us    85 / 64 uV
*   ss 1.62 V 85 C, res/cap high  4.80 mA  24.8 uA  0.817 V  1.42 us    77 / 55 uV
*   ff 1.98 V -40 C, res/cap low  4.32 mA  32.0 uA  0.808 V  0.89 us    94 / 75 uV
*   ss 1.62 V -40 C, res/cap high 4.55 mA  20.1 uA  0.871 V  1.34 us    68 / 49 uV
*     (Mc's Vds 0.29 V there, Vdsat 0.08 V)
*   (I_REF as measured 104 to 106 uA with the 200 kOhm: N x I_REF = 4.58 to 4.66 mA;
*   16 MHz amplitudes for 20 mV peak on vdd, .ac and transient agree.)
*   disabled: V(g) < 0.1 mV, I_M1 < 1 nA at all three.
* Junctions as drawn (layout/lna_core_in.tcl): 0.33 um strips between gates, 0.29 um
* at the ends of a single finger, 0.31 um at the ends of Mb's two pairs.
.subckt lna_mirror ibias g icas enb vss
* Mb: 4 fingers x 2 um, L = 0.15 (W1/N with N = 44, size.py); drain through Rlvl.
* Drawn as two pairs, one at each end of M1's array.
XMb nb ibias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad={2*2*0.33} as={4*2*0.31} pd={2*2*(2+0.33)} ps={4*2*(2+0.31)}
* Rlvl: (Vgs_b - V(x)) / I_REF = (0.81 - 0.45) V / 105 uA ~ 3.4 kOhm (w = 0.69, 9 squares).
XRlvl ibias nb vss sky130_fd_pr__res_high_po w=0.69 l=6.2
* R1: 100 kOhm, with Cf the 0.8 MHz pole. Five segments of l = 19.14, as drawn:
* op at tt, 27 C gives 100.03 kOhm, against 99.96 kOhm for one piece of l = 99.5.
XR1a ibias r1a vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1d r1c r1d vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1e r1d f vss sky130_fd_pr__res_high_po w=0.35 l=19.14
* Cf: 2 pF as two 22.4 um units (the generator clips a unit above 30 um), each
* 1.0 pF at 2 fF/um^2: pole 0.8 MHz (<= 1 MHz) as before. Top plate (f) first.
XCf f vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2
* Rf: 20 kOhm (>= 20 kOhm) from Mb's gate node to M1's gate.
XRf ibias g vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* Mc: one finger of Mb's unit, gate on f: 100 uA / 4 = 25 uA into icas.
XMc icas f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Sb: one 2 um finger; sinks I_REF (105 uA with the bench's 200 kOhm) at V(ibias) < 0.2 V.
XSb ibias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Sf: 1 um; carries only what R1 and Cf hold once ibias is low.
XSf f enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* Sg: least width 0.42 um; holds g at vss when disabled, < 1 fF on the RF gate when on.
XSg g enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends lna_mirror
