* lna_input: the degenerated common-source input device M1 of TULVAG.
* Ports: d (drain, to the split cascode's node x), g (gate, from Lg and Cex),
*        s (source, to Ls), vss (bulk).
*
* M1 width from the power-constrained noise optimum (tools/size.py):
*   W ~ 1/(3 w0 L Cox Rs) = 1/(3 * 2pi*2.45G * 0.15u * 8.4fF/um^2 * 50) ~ 340 um,
*   taken as 176 fingers of 2 um = 352 um (a whole number of 2 um fingers, R6).
* L = 0.15 um, the kit's least length: highest fT for the given current.
* Fingers of 2 um contacted at both ends keep the gate resistance low; its estimate
* sits in lna.spice, in front of the core's g, since the drawn core holds only kit devices.
* Junctions: each finger pair shares a diffusion strip 0.29 um long (contacted
* diffusion); ad/as per side = nf/2 strips of 2 um x 0.29 um.
.subckt lna_input d g s vss
* M1: 176 fingers x 2 um, L = 0.15 um. Drain current ~4.4 mA (mirror ratio 44 from
* I_REF = 100 uA); budget M1 <= 4.8 mA.
XM1 d g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=352 nf=176
+ ad={88*2*0.29} as={89*2*0.29} pd={88*2*(2+0.29)} ps={89*2*(2+0.29)}
.ends lna_input
