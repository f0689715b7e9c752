v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l1 lab=vss}
N -20 0 -60 0 {lab=b}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=b}
N 20 -30 20 -60 {lab=e}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=e}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=A_units
spiceprefix=X}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=e}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=b}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=vss}
