* gate_pair, A at 15 ohm, B at 19.99 ohm
.subckt gate_pair da db ga gb s vss
X0 da__0 ga__t0 s__0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 s__0 ga__t1 da__1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 db__0 gb__t0 s__0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 s__0 gb__t1 db__1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 ga ga__n0 5
Rw1 ga__n0 ga__t0 20
Rw2 ga__n0 ga__t1 20
Rw3 gb gb__n0 9.99
Rw4 gb__n0 gb__t0 20
Rw5 gb__n0 gb__t1 20
.ends gate_pair
