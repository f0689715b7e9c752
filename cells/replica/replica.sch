v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 20 -30 20 -60 {lab=d}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=d}
N -20 0 -60 0 {lab=g}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=g}
N 20 30 20 60 {lab=s}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=s}
N 20 0 60 0 {lab=b}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=length
W=unit_width
nf=unit_fingers
mult=multiplier
ad=unit_drain_area
as=unit_source_area
pd=unit_drain_perimeter
ps=unit_source_perimeter
nrd=unit_drain_squares
nrs=unit_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=d}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=g}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=s}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=b}
