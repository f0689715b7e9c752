* two extracted cells in the form Magic writes them
.subckt pair_rc a b vss
X0 a__1 g vss__1 vss__2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 b__1 g vss__3 vss__2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a a__1 2.5
R1 vss vss__1 0.4
R2 vss__1 vss__2 23000
R3 vss__2 vss__3 0.4
R4 b b__1 2.5
.ends
.subckt quad_rc a vss
X0 a__1 a vss__1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 vss vss__1 7.0
R1 a a__1 1.0
.ends
