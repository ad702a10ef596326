* lna_mirror
* res_high_po lengths from an op run of the kit's model at tt, 27 C (325 ohm/sq with
* its heads: w 0.35 l 19.1 gives 20 kOhm, w 0.69 l 6.2 gives 3.4 kOhm); junctions as
* drawn in layout/lna_core.tcl (0.33 um strips between gates, 0.29 um at a single
* finger's ends, 0.31 um at the ends of a row)
.subckt lna_mirror ibias g icas enb s vss
* Mb: M1's 2 um finger and L, 4 fingers for N = 176/4 = 44 (tools/size.py), so both
* sit at 12.5 uA/um; drawn as two pairs in M1's diffusion at its quarter points, so that
* its fingers are no edge fingers and its source is M1's source strap s
* its drain goes through Rlvl, not to its gate, so that its Vds is M1's V(x): a plain
* diode left M1 23 % short (doc/notes/mirror-vds-mismatch.md)
* junctions as drawn: a pair's drain strip of 0.33 um, and half of each source strip
* beside it, which it shares with M1
* M1's current, extracted core (ac, node voltages) against schematic (headroom,
* --schematic), 2026-12-24: tt 4.750 / 4.750 mA, ss_hot 4.698 / 4.789, ss_cold 4.777 /
* 4.893, ff_cold 4.729 / 4.610; the 2 % at the corners comes with the merged netlist's
* m-fingers, not the drawing: the schematic with M1 and Mb written as m = 176 and m = 4
* reads 4.708 mA at ss_hot (doc/notes/mirror-edge-fingers.md)
* its gate on nbg, held to s at RF: with the gate on ibias (an RF ground) Mb rectified
* M1's RF current on s, and the loop pulled M1's bias down at large inputs
* (doc/notes/mirror-source-rectification.md)
XMb nb nbg s vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad={2*2*0.33} as={4*2*0.33/2} pd={2*2*(2+0.33)} ps={4*(2+0.33)}
* Rhold and Chold: 2.03 kOhm (op, tt) and 0.29 pF, a 270 MHz pole above the mirror
* loop's crossover; Chold's 224 ohm at 2.45 GHz leaves 11 % of v(s) across Mb's gate.
* Low-range gain at -40 / -5 dBm (compress, tt, extracted): 5.66 / 4.88 dB, against
* 5.66 / 3.99 with the gate on ibias and 5.66 / 4.89 with 20 kOhm, whose 27 MHz pole
* peaked ibias's impedance 3.5 times at 63 MHz (doc/notes/mirror-gate-hold-loop.md)
XRhold ibias nbg vss sky130_fd_pr__res_high_po w=0.69 l=3.2
* top plate (met4) first: nbg
XChold nbg s sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Rlvl: (Vgs_b - V(x)) / I_REF = (0.81 - 0.45) V / 105 uA ~ 3.4 kOhm
XRlvl ibias nb vss sky130_fd_pr__res_high_po w=0.69 l=6.2
* R1: 100 kOhm into f, with Cf a 0.8 MHz pole (tau 0.2 us) that filters the bias
* source's ripple for Mc; five drawn segments of l = 19.14 (100.03 kOhm at tt)
XR1a ibias r1a vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1d r1c r1d vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XR1e r1d f vss sky130_fd_pr__res_high_po w=0.35 l=19.14
* Cf: 2 pF as two 22.4 um units, since the generator clips a unit above 30 um
XCf f vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2
* Rf: 20 kOhm from ibias into g, where Cdc (10 pF through Lg and the source)
* sets a 0.77 MHz pole (tau 0.21 us); 20 kOhm or more keeps its noise share small.
* Fed from ibias, not from f: a chain R1 -> f -> Rf with Cdc on g took over 5 us to
* enable (doc/notes/mirror-startup-cdc.md)
XRf ibias g vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* Mc: one finger of Mb's unit, gate on f, I_REF/4 into icas for lna_casbias; its Vds is
* V(icas), not 0.45 V, so it sinks 33.5 uA at tt, 29.4 uA ss_hot, 24.3 uA ss_cold and
* 38.9 uA ff_cold (headroom bench, schematic, 2026-12-24)
* drawn between two dummies: half of each inner strip of 0.33 um; its source on s as
* Mb's is: on vss it sat 4.7 mV lower and sank 6 % more
XMc icas f s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad={2*0.33/2} as={2*0.33/2} pd={2+0.33} ps={2+0.33}
* the dummy right of Mc, gate on vss: it shares Mc's drain strip, so it is no shorted
* dummy and LVS needs it; the one on its left is all on s and drops out
XMcdummy icas vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad={2*0.33/2} as={2*0.31} pd={2+0.33} ps={2*(2+0.31)}
* disable: Sb holds ibias at vss once the switch at lna's ibias pin has opened
XSb ibias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Sf carries only what R1 and Cf hold once ibias is low
XSf f enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* Sg: least width, holds g at vss when disabled and adds < 1 fF to the RF gate
XSg g enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends lna_mirror
