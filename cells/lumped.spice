* ind_q10: lumped model of an inductor outside the drawn core (Lg, Ls, Ltank).
* The specification sets Q = 10 at 2.45 GHz for every inductor of the IP; a series
* resistance R = w0*L/Q with w0 = 2*pi*2.45 GHz gives exactly that Q at the carrier.
* The kit has three inductor models (sky130_fd_pr__ind_03_90, ind_05_125 and ind_05_220,
* centre-tapped and differential) but no layout cell for them. The specification keeps
* Lg, Ls and Ltank as lumped Q = 10 models, and this one stands in for none of the IP's
* blocks.
.subckt ind_q10 a b l=1n q=10
* q stays 10 (the specification's) in the IP; tools/variants.py moves the tank's
* q by +-30 % for the design review's R5 sensitivity run.
.param rser = {2*3.14159265358979*2.45e9*l/q}
L1 a m {l}
R1 m b {rser}
.ends ind_q10
