* a small extracted mixer for the leak study's tests: the quad's LO and IF nets with their pieces
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
X0 if_p lo_p x1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X1 if_n lo_n x1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
R0 lo_p lo_p__1 3.0
R1 lo_n lo_n__1 4.0
C0 lo_p__1 if_p 2.0e-15
C1 lo_n if_n__2 3.0e-15
C2 lo_p if_n 1.5e-15
C3 if_p lo_n__1 0.5e-15
C4 lo_p vss 8.0e-15
C5 if_p x1 1.0e-15
C6 lo_n__1 x2 0.25e-15
C7 lo_p lo_p__1 0.1e-15
.ends
