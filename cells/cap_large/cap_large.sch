v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=ta}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=ta}
N 0 30 0 60 {lab=ba}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA
W=width
L=length
MF=A_units
model=cap_mim_m3_1
spiceprefix=X}
N 200 -30 200 -60 {lab=tb}
C {lab_pin.sym} 200 -60 0 0 {name=l3 lab=tb}
N 200 30 200 60 {lab=bb}
C {lab_pin.sym} 200 60 0 0 {name=l4 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB
W=width
L=length
MF=B_units
model=cap_mim_m3_1
spiceprefix=X}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=ta}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=tb}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=ba}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=bb}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=vss}
