v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=bias_units
L=bias_length
model=res_high_po
spiceprefix=X
mult=1}
