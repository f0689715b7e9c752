* gm_pair, hand-written in the form of an extraction
.subckt gm_pair da db dr ga gb gr sa sb sr vss
X0 da__1 ga__1 sa__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.19 pd=8.78 as=1.19 ps=8.78 w=8.5 l=0.3
X1 db__1 gb__1 sb__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.19 pd=8.78 as=1.19 ps=8.78 w=8.5 l=0.3
X2 dr__1 gr__1 sr__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.43 pd=10.5 as=1.43 ps=10.5 w=10.2 l=0.3
R0 ga ga__1 12.5
R1 gb gb__1 12.5
C0 da__1 vss 1.0e-15
.ends
