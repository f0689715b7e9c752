v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=g1}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=g1}
N 0 30 0 60 {lab=rf_p}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1
W=width
L=length
MF=A_units
model=cap_mim_m3_1
spiceprefix=X}
N 200 -30 200 -60 {lab=g2}
C {lab_pin.sym} 200 -60 0 0 {name=l3 lab=g2}
N 200 30 200 60 {lab=rf_n}
C {lab_pin.sym} 200 60 0 0 {name=l4 lab=rf_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CC2
W=width
L=length
MF=B_units
model=cap_mim_m3_1
spiceprefix=X}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=g1}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=g2}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=rf_p}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=rf_n}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=vss}
