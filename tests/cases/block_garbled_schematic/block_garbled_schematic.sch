v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=gm_length
W=gm_width
nf=gm_fingers
mult=1
ad=gm_drain_area
as=gm_source_area
pd=gm_drain_perimeter
ps=gm_source_perimeter
nrd=gm_drain_squares
nrs=gm_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
