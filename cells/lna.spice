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
* Cex restores Re(Zin) = gm*Ls/Cgs_total: the drawn core brings 54 fF from g to s,
* so 2.5 x 2.5 um (12.5 fF) replaces the schematic's 60 fF
XCex gx s sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
* source degeneration
XLs s sw ind_q10 l=0.4n
* estimated gate resistance of M1: the kit's models have rgatemod = 0
*   Rg = (Rsq*Wf/(12*L) + Rcon/ncon)/nf = (48*2/(12*0.15) + 150/2)/176 = 0.73 ohm
*   (unsilicided poly 48 ohm/sq, one licon with its poly contact 150 ohm at each end)
Rg gx gm 0.73
* metal resistance of the drawn core's g feed and s strap, estimated from the layout
* (the extraction is capacitance only): g 0.3 ohm, s 0.27 ohm
Rw_g gm g 0.3
Rw_s sw vss 0.27
Xcore g s x rfout vdd ibias icas cg_on cg_hi cg_lo enb vss lna_core
Xcb vdd vss en range icas cg_on cg_hi cg_lo enb lna_casbias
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
* estimated MIM bottom plates, 3 % of each capacitor (the kit's model has none)
Cbp_dc rfin vss 300f
Cbp_ex s    vss 0.4f
Cbp_t  vdd  vss 108f
.ends lna
