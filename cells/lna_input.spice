* lna_input: the degenerated common-source input device M1
.subckt lna_input d g s vss
* W from the power-constrained noise optimum (tools/size.py):
*   W ~ 1/(3 w0 L Cox Rs) = 1/(3 * 2pi*2.45G * 0.15u * 8.4fF/um^2 * 50) ~ 340 um,
*   taken as 176 fingers of 2 um = 352 um
* L = 0.15 um, the kit's least length: highest fT for the given current
* 2 um fingers with the gate strapped at both ends keep the gate resistance low; its
* estimate sits in lna.spice in front of the core's g, since the drawn core holds
* only kit devices
* drain current ~4.4 mA (mirror ratio 44 from I_REF = 100 uA), budget 4.8 mA
* junctions as drawn (layout/lna_core.tcl): 88 drain strips of 0.33 um between
* gates; 85 such source strips, half of the four it shares with Mb's pairs, and two
* of 0.31 um at the ends of the array
XM1 d g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=352 nf=176
+ ad={88*2*0.33} as={(85*0.33+4*0.33/2+2*0.31)*2} pd={88*2*(2+0.33)}
+ ps={85*2*(2+0.33)+4*(2+0.33)+2*2*(2+0.31)}
.ends lna_input
