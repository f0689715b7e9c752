v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=pa}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=pa}
N 0 30 0 60 {lab=m}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=m}
N -20 0 -60 0 {lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA
W=width
L=length
model=res_high_po
spiceprefix=X
mult=A_units}
N 200 -30 200 -60 {lab=pb}
C {lab_pin.sym} 200 -60 0 0 {name=l4 lab=pb}
N 200 30 200 60 {lab=m}
C {lab_pin.sym} 200 60 0 0 {name=l5 lab=m}
N 180 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RB
W=width
L=length
model=res_high_po
spiceprefix=X
mult=B_units}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=pa}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=pb}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=m}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=vss}
