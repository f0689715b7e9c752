* a schematic mixer for the loss study's tests, in the form xschem writes
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
XRL1 if_p vdd vss sky130_fd_pr__res_high_po W=1.41 L=1.3 mult=1 m=1
XRL2 if_n vdd vss sky130_fd_pr__res_high_po W=1.41 L=1.3 mult=1 m=1
XM1 x1 g1 s1 vss sky130_fd_pr__nfet_01v8 L=0.3 W=306.0 nf=36 ad=42.84 as=42.84
+ pd=316.08 ps=316.08 nrd=0.000915 nrs=0.000915 sa=0 sb=0 sd=0 mult=1 m=1
XM2 x2 g2 s2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=306.0 nf=36 ad=42.84 as=42.84
+ pd=316.08 ps=316.08 nrd=0.000915 nrs=0.000915 sa=0 sb=0 sd=0 mult=1 m=1
XRS1 vss s1 vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=10 m=10
XRS2 vss s2 vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=10 m=10
XRSR3 vss srb vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=1 m=1
.ends
