* ind_q10: lumped model of an inductor outside the drawn core (Lg, Ls, Ltank).
* The specification sets Q = 10 at 2.45 GHz for every inductor of the IP; a series
* resistance R = w0*L/Q with w0 = 2*pi*2.45 GHz gives exactly that Q at the carrier.
* It is a model of an element that the kit does not have (sky130 has no inductor
* model), not a stand-in for one of the IP's blocks.
.subckt ind_q10 a b l=1n q=10
* q stays 10 (the specification's) in the IP; tools/variants.py moves the tank's
* q by +-30 % for the design review's R5 sensitivity run.
.param rser = {2*3.14159265358979*2.45e9*l/q}
L1 a m {l}
R1 m b {rser}
.ends ind_q10
