* a small extracted mixer for the loss study's tests: one side, with the paths the study reads
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
X0 x1__1 g1__1 s1__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8.5 l=0.3
X1 s1__2 g1__2 x1__2 vss__1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8.5 l=0.3
X2 if_p__1 lo_p x1__3 vss__1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15
X3 s1__3 vss__2 vss__3 sky130_fd_pr__res_high_po_5p73 l=0.51
X4 vdd if_p__2 vss__1 sky130_fd_pr__res_high_po_1p41 l=1.3
X5 g1__3 rf_p sky130_fd_pr__cap_mim_m3_1 l=60 w=30
X6 vss__4 vss__5 vss__1 sky130_fd_pr__res_high_po_5p73 l=0.51
R0 g1__3 g1__4 10.0
R1 g1__4 g1__1 20.0
R2 g1__4 g1__2 20.0
R3 s1__1 s1__3 2.0
R4 s1__2 s1__3 2.0
R5 x1__1 x1__3 4.0
R6 x1__2 x1__3 4.0
R7 if_p__1 if_p__2 6.0
R8 vss__2 vss 0.5
C0 if_p__1 x1__3 1.0e-15
C1 if_p__2 vss 2.0e-15
.ends
