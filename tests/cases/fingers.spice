* four fingers of one device (two drawn the other way round), two of another, a lone
* switch, a resistor and a capacitor; the merged totals are in tests/test_merge_fingers.py
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=1.16k ps=4.58 w=2 l=0.15
X4 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.3
X5 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.3
X6 d b s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X7 d s b sky130_fd_pr__res_high_po_0p35 l=19.1
C0 d s 1.5f
.ends
