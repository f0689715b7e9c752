* a quad of four switches whose LO lines are fed from opposite ends, for the gate paths
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
X0 if_p lo_p__1 x1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X1 if_n lo_n__1 x1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X2 if_n lo_p__2 x2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X3 if_p lo_n__2 x2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
R0 lo_p lo_p__1 100.0
R1 lo_p__1 lo_p__2 3.0
R2 lo_n lo_n__2 100.0
R3 lo_n__2 lo_n__1 2.0
.ends
