* one diffusion: end strip e1 (x), dummy D, strip s1 (x), finger A, strip s2 (y), finger B,
* end strip s3 (x); w = 2, end strips 0.31 wide, inner strips 0.33. Magic gives the dummy
* the whole of x (1.9 um^2, 13.9 um) on top of A's and B's shares, as for lna_core's dummies
.subckt row x y g b
XD x x x b sky130_fd_pr__nfet_01v8 ad=0.475 pd=3.475 as=1.9 ps=13.9 w=2 l=0.15
XA y g x b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
XB y g x b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
C0 x y 0.2f
.ends
