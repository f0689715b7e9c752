* lo_quad, hand-written in the form of an extraction
.subckt lo_quad if_p if_n lo_p lo_n x1 x2 vss
X0 if_p__1 lo_p__1 x1__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 if_n__1 lo_n__1 x1__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 if_n__1 lo_p__1 x2__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X3 if_p__1 lo_n__1 x2__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
R0 lo_p lo_p__1
+ 3.1
Cw0 x1__1 x2__1 1.2e-15
.ends lo_quad
