* mixer_gm: RF transconductor of the radio's single-balanced current-switching mixer; the LNA's load.
* Ports: in vdd vss.  in is AC-coupled (Cc); no LO is applied here: both switches sit at the LO
* common mode, as the mixer's quiescent state, so that the LNA sees the mixer's input and current.
.subckt mixer_gm in vdd vss
XCC in gg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* CC: 1.0 pF coupling: |X| = 65 Ohm at 2.45 GHz, small beside MG's gate (~0.1 pF, ~650 Ohm)
XRB gr gg vss sky130_fd_pr__res_high_po w=0.35 l=21
* RB: ~20 kOhm (>= 10 kOhm): its noise current reaches the LNA output through CC divided by ~20 kOhm
*---- replica bias: MR diode fed from vdd through RR; MG is 32 x MR ----------------------------
XRR vdd gr vss sky130_fd_pr__res_high_po w=1 l=52
* RR: ~17 kOhm sets ~55 uA in MR at 1.8 V (current moves with (vdd - Vgs)/RR: the mixer's own bias)
XCR gr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* CR: 1 pF on the replica gate, with RB keeps MG's gate an RF node of CC only
* MR: replica of one MG finger pair (2 um finger, L = 0.15)
XMR gr gr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MG: gm device, 32 x MR, ~1.7 mA, gm ~ 25 mS (L = 0.15, 2 um fingers like M1)
XMG t gg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=32 ad=18.6 as=18.6 pd=18.6 ps=26.6
*---- switching pair at the LO common mode -------------------------------------------------------
* SW1: half the current each (~0.85 mA); W sized so Vgs ~0.75 V leaves MG Vds >= Vdsat + 0.1 V at 1.62 V
XSW1 d1 lo t vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=9.28 as=9.28 pd=9.28 ps=17.3
* SW2: as SW1
XSW2 d2 lo t vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=9.28 as=9.28 pd=9.28 ps=17.3
XRT vdd lo vss sky130_fd_pr__res_high_po w=0.35 l=24
XRBT lo vss vss sky130_fd_pr__res_high_po w=0.35 l=75
* RT, RBT: ~23 k / 70 k divider, LO common mode ~0.75 vdd (1.35 V at 1.8 V), 19 uA
XCLO lo vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* CLO: 2 pF decap on the LO common mode
XRL1 vdd d1 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRL2 vdd d2 vss sky130_fd_pr__res_high_po w=2.85 l=3
* RL1, RL2: ~400 Ohm loads, 0.35 V drop at 0.85 mA: switch drains stay above LO CM - Vth
.ends mixer_gm
