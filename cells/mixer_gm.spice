* mixer_gm
* no LO is applied: both switches sit at the LO common mode, the mixer's quiescent state
.subckt mixer_gm in vdd vss

* input coupling
* CC: 1.0 pF, 65 Ohm at 2.45 GHz beside MG's gate of 48 fF (1.35 kOhm)
XCC in gg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* RB: about 20 kOhm, so that its noise current into the LNA output stays small
XRB gr gg vss sky130_fd_pr__res_high_po w=0.35 l=21

* replica bias
* RR: about 17 kOhm, 55 uA in MR at 1.8 V; the current moves with (vdd - Vgs) / RR
XRR vdd gr vss sky130_fd_pr__res_high_po w=1 l=52
* CR: 1 pF, with RB keeps MG's gate an RF node of CC only
XCR gr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* MR: one finger of MG
XMR gr gr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MG: 32 x MR, L = 0.15 and 2 um fingers like M1; 1.39 mA and gm 14.3 mS at tt, not
* 32 x 55 uA, because its Vds is 0.47 V against MR's 0.86 V (tt operating point, schematic,
* 2026-12-24)
XMG t gg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=32 ad=18.6 as=18.6 pd=18.6 ps=26.6

* switching pair at the LO common mode
* SW1, SW2: 0.69 mA each at tt; W leaves MG 0.23 V above Vdsat at ss_cold
XSW1 d1 lo t vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=9.28 as=9.28 pd=9.28 ps=17.3
XSW2 d2 lo t vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=9.28 as=9.28 pd=9.28 ps=17.3
* RT, RBT: about 23 k over 70 k, LO common mode 0.75 vdd (1.35 V at tt), 19 uA
XRT vdd lo vss sky130_fd_pr__res_high_po w=0.35 l=24
XRBT lo vss vss sky130_fd_pr__res_high_po w=0.35 l=75
* CLO: 2 pF
XCLO lo vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* RL1, RL2: about 480 Ohm, 0.34 V at tt, so the switch drains stay above LO CM - Vth
XRL1 vdd d1 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRL2 vdd d2 vss sky130_fd_pr__res_high_po w=2.85 l=3
.ends mixer_gm
