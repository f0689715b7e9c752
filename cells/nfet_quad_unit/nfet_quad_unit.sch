v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=d}
N -20 0 -80 0 {lab=g}
N 20 30 20 80 {lab=s}
N 20 0 80 0 {lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=length
W=width_total
nf=fingers
mult=multiplier
ad=drain_area
as=source_area
pd=drain_perimeter
ps=source_perimeter
nrd=drain_squares
nrs=source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} 20 -80 0 0 {name=p1 lab=d}
C {iopin.sym} -80 0 0 1 {name=p2 lab=g}
C {iopin.sym} 20 80 0 0 {name=p3 lab=s}
C {iopin.sym} 80 0 0 0 {name=p4 lab=b}
