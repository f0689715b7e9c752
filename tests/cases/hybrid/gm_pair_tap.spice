* gm_pair with a port that no mixer instance reaches
.subckt gm_pair da db dr ga gb gr sa sb sr vss tap
X0 da__1 ga__1 sa__1 vss__1 sky130_fd_pr__nfet_01v8 ad=1.19 pd=8.78 as=1.19 ps=8.78 w=8.5 l=0.3
.ends
