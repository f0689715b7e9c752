** hand-written mixer for the hybrid netlist tests
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
XRL1 if_p vdd vss sky130_fd_pr__res_high_po W=1.41 L=1.3 mult=1 m=1
XRL2 if_n vdd vss sky130_fd_pr__res_high_po W=1.41 L=1.3 mult=1 m=1
XM3 if_p lo_p x1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=80.0 nf=8
+ mult=1 m=1
XM4 if_n lo_n x1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=80.0 nf=8 mult=1 m=1
XM5 if_n lo_p x2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=80.0 nf=8 mult=1 m=1
XM6 if_p lo_n x2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=80.0 nf=8 mult=1 m=1
XM1 x1 g1 s1 vss sky130_fd_pr__nfet_01v8 L=0.3 W=306.0 nf=36 mult=1 m=1
XM2 x2 g2 s2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=306.0 nf=36 mult=1 m=1
XCC1 g1 rf_p sky130_fd_pr__cap_mim_m3_1 W=60.0 L=60.0 MF=1 m=1
XCC2 g2 rf_n sky130_fd_pr__cap_mim_m3_1 W=60.0 L=60.0 MF=1 m=1
XMREP ibias locm xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.0 nf=1
+ mult=1
+ m=1
XMREF xr ibias sr vss sky130_fd_pr__nfet_01v8 L=0.3 W=10.2 nf=1
+ mult=1 m=1
XRSR sr vss vss sky130_fd_pr__res_high_po W=5.73 L=1.5 mult=1 m=1
.ends
