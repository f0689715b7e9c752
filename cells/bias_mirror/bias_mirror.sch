v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 20 -60 20 -90 {lab=dref}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=dref}
N -20 -30 -60 -30 {lab=g}
C {lab_pin.sym} -60 -30 0 0 {name=l2 lab=g}
N 20 0 20 30 {lab=s}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s}
N 20 -30 60 -30 {lab=vss}
C {lab_pin.sym} 60 -30 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MREF
L=length
W=A_width
nf=A_fingers
mult=1
ad=A_drain_area
as=A_source_area
pd=A_drain_perimeter
ps=A_source_perimeter
nrd=A_drain_squares
nrs=A_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -60 320 -90 {lab=dout}
C {lab_pin.sym} 320 -90 0 0 {name=l5 lab=dout}
N 280 -30 240 -30 {lab=g}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=g}
N 320 0 320 30 {lab=s}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=s}
N 320 -30 360 -30 {lab=vss}
C {lab_pin.sym} 360 -30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=MOUT
L=length
W=B_width
nf=B_fingers
mult=1
ad=B_drain_area
as=B_source_area
pd=B_drain_perimeter
ps=B_source_perimeter
nrd=B_drain_squares
nrs=B_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=dref}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=dout}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=g}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=s}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=vss}
