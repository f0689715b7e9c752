v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=ibias}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=ibias}
N 0 30 0 60 {lab=vss}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB
W=width
L=length
MF=A_units
model=cap_mim_m3_1
spiceprefix=X}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=ibias}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=vss}
