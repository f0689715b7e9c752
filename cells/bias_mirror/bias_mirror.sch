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
W=width_A
nf=fingers_A
mult=1
ad=drain_area_A
as=source_area_A
pd=drain_perimeter_A
ps=source_perimeter_A
nrd=squares_A
nrs=squares_A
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
W=width_B
nf=fingers_B
mult=1
ad=drain_area_B
as=source_area_B
pd=drain_perimeter_B
ps=source_perimeter_B
nrd=squares_B
nrs=squares_B
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=dref}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=dout}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=g}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=s}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=vss}
