* lna: the parts outside the drawn core
* Lg, Ls and Ltank are ind_q10 models (Q = 10 at 2.45 GHz); values from tools/size.py's
* first cut, tuned at tt on the schematic (doc/notes/match-tuning.md) and retuned on the
* extracted core (doc/notes/match-retune-extracted.md)
.include lumped.spice
.include lna_core.spice
.include lna_casbias.spice
.subckt lna rfin rfout vdd vss ibias en range
* input DC block: 10 pF (6.5 ohm at 2.45 GHz, absorbed by Lg), top plate toward Lg
XCdc n1 rfin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=8
* gate inductor: resonates Cgs, Cex and the drawn gate net with Ls at 2.45 GHz;
* <= 9.7 nH keeps its loss within the 0.30 noise-factor line. 8 nH on the schematic,
* 7.1 nH after extraction added 148 fF to g (doc/notes/match-retune-extracted.md)
XLg n1 gx ind_q10 l=7.1n
* Cex restores Re(Zin) = gm*Ls/Cgs_total: the drawn core brings 68 fF from g to s
* (54 fF before the gate was fed at every drain column), so 2.5 x 2.5 um (12.5 fF)
* replaces the schematic's 60 fF; S11 -14.68 / -15.67 dB at tt without a retune
XCex gx s sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
* source degeneration
XLs s sw ind_q10 l=0.4n
* M1's gate resistance from the drawing, port to channel, solved by tools/drawn_resistance.py
* on the GDS (make layout, build/layout/lna_core.drawn.txt; tests/test_drawn_resistance.py
* fails when this value is more than 5 % off). The kit's models have rgatemod = 0 and the
* extraction is capacitance only. Sheets and contacts from $PDK_ROOT/sky130A/libs.tech/magic/
* sky130A.tech, extract style ngspice: poly 48.2, li 12.8, metal1 0.125, metal3 and metal4
* 0.047 ohm/sq; a licon on poly 152, mcon 9.3, via1 4.5, via2 and via3 3.41 ohm a cut
*   finger end: 0.11 um of finger (35 ohm) and 0.08 um of bar to the licon (23), licon
*     and mcon: 219 ohm; 174 ends on each bar, 348 in parallel:            0.63
*   channel, fed at both ends: 48.2*(2/0.15)/12/176                       0.30
*   port column (metal3 and metal4 6 um wide, then metal4 2.8 um wide across the
*     s strap) and the trunk (metal3 and metal4 2.54 um tall) fed at its middle: 0.21
*   lower bar fed by a via1 and a via2 at 86 drain columns (7.9 ohm each), upper bar by
*     20 metal4 bridges (via1, via2, via3 and 2.8 um of metal4, 11.7 ohm each) and the
*     metal1 joins at the row ends, with the bars' metal1 and poly:        0.24
*   Rg = 0.63 + 0.30 + 0.21 + 0.24 = 1.38 ohm, as solved
Rg gx g 1.38
* the s strap's metal, estimated from the drawing: 11 um to the port (0.08), 87 um of
* metal3 and metal4 3.3 um tall taking the current along it (0.62/3), 91 source columns
* of 4.5 um metal2 with their vias (0.04): 0.34 ohm
Rw_s sw vss 0.34
Xcore g s x rfout vdd ibias_core icas cg_on cg_hi cg_lo enb vss lna_core
Xcb vdd vss en range icas cg_on cg_hi cg_lo enb lna_casbias
* reference switch at the ibias pin: en low opens the path, so that the radio's source
* goes to its rail and nothing flows; Sb, Sf and Sg in the core still pull the inner
* nodes down. The node sits at 0.76 to 0.89 V, where either device alone is near its
* threshold at 1.62 V and -40 C, so the switch is a transmission gate: in this kit's sf
* corner the pfet is slow and the nfet fast, in fs the other way round. A 256 um pfet
* alone dropped 165 mV at sf, 1.62 V, -40 C; this gate drops 67 mV at ss_cold and 75 mV
* there (ac bench, doc/notes/reference-switch.md)
* pfet: L = 0.18 um, because at 0.15 um 256 um of it leaked 11.7 uA off at ff, 1.98 V,
* 85 C (0.35 uA at 0.18 um and 512 um). Its n-well sits on its own source, the pin: on
* vdd, 0.7 to 1.2 V of back bias gave the gate 166 mV of drop at ss_cold against 68 mV.
* 512 um in 2 um fingers, the outer strips on the pin; about 1 pF on enb
XSrefp ibias_core enb ibias ibias sky130_fd_pr__pfet_01v8 L=0.18 W=512 nf=256
+ ad={128*2*0.29} as={129*2*0.29} pd={128*2*(2+0.29)} ps={129*2*(2+0.29)}
* nfet: 64 um in 2 um fingers, its gate on the en pin; it carries the current at sf
XSrefn ibias en ibias_core vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=32
+ ad={16*2*0.29} as={17*2*0.29} pd={16*2*(2+0.29)} ps={17*2*(2+0.29)}
* the pfet's own n-well to the substrate, estimated as two rows of 128 fingers with their
* tap, 62 x 10 um: 0.10 pF at tt
XDwell vss ibias sky130_fd_pr__model__parasitic__diode_pd2nw area=620 perim=144
* drain tank to vdd, so that rfout follows the supply's ripple; Rp = Q w0 L = 154 ohm
* for 1.0 nH sets the high-range gain near 25 dB (25.2 dB at tt, extracted core)
XLt vdd rfout ind_q10 l=1.0n
* 30.1 um puts the high-range gain's peak back at 2.45 GHz with the snubber's 0.1 pF
XCt rfout vdd sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 m=2
* snubber: 100 Ohm behind 0.1 pF is loss at 10 GHz, where rfout is nearly lossless and mu
* sat at 1.0000 with the cascode gates on the reservoir; mu 1.0016 or more over the
* corners (sp, extracted core), for 0.45 dB of gain at 2.45 GHz
XCsn rfout nsn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XRsn nsn vdd sky130_fd_pr__res_generic_po w=2 l=4.15
* estimated loads of the wires from the core's ports to the parts outside it
* (x is inside the drawn core and extracted)
Cw_g  g     vss 25f
Cw_s  s     vss 15f
Cw_o  rfout vss 30f
Cw_n1 n1    vss 10f
Cw_ib ibias_core vss 10f
* estimated MIM bottom plates, 3 % of each capacitor (the kit's model has none)
Cbp_dc rfin vss 300f
Cbp_ex s    vss 0.4f
Cbp_t  vdd  vss 108f
.ends lna
