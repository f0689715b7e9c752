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
N 20 -30 20 -60 {lab=ea}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=ea}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=QA
model=pnp_05v5_W0p68L0p68
m=A_units
spiceprefix=X}
N 220 30 220 60 {lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l4 lab=vss}
N 180 0 140 0 {lab=b}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=b}
N 220 -30 220 -60 {lab=eb}
C {lab_pin.sym} 220 -60 0 0 {name=l6 lab=eb}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=QB
model=pnp_05v5_W0p68L0p68
m=B_units
spiceprefix=X}
N 420 30 420 60 {lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l7 lab=vss}
N 380 0 340 0 {lab=b}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=b}
N 420 -30 420 -60 {lab=b}
C {lab_pin.sym} 420 -60 0 0 {name=l9 lab=b}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=QD
model=pnp_05v5_W0p68L0p68
m=dummy_units
spiceprefix=X}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=ea}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=eb}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=b}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=vss}
