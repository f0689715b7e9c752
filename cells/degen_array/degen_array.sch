v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=s1}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=s1}
N 0 30 0 60 {lab=vss}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=vss}
N -20 0 -60 0 {lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RS1
W=width
L=length
model=res_high_po
spiceprefix=X
mult=A_units}
N 200 -30 200 -60 {lab=s2}
C {lab_pin.sym} 200 -60 0 0 {name=l4 lab=s2}
N 200 30 200 60 {lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l5 lab=vss}
N 180 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RS2
W=width
L=length
model=res_high_po
spiceprefix=X
mult=B_units}
N 400 -30 400 -60 {lab=sr}
C {lab_pin.sym} 400 -60 0 0 {name=l7 lab=sr}
N 400 30 400 60 {lab=sra}
C {lab_pin.sym} 400 60 0 0 {name=l8 lab=sra}
N 380 0 340 0 {lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RSR1
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
N 600 -30 600 -60 {lab=sra}
C {lab_pin.sym} 600 -60 0 0 {name=l10 lab=sra}
N 600 30 600 60 {lab=srb}
C {lab_pin.sym} 600 60 0 0 {name=l11 lab=srb}
N 580 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RSR2
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
N 800 -30 800 -60 {lab=srb}
C {lab_pin.sym} 800 -60 0 0 {name=l13 lab=srb}
N 800 30 800 60 {lab=vss}
C {lab_pin.sym} 800 60 0 0 {name=l14 lab=vss}
N 780 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RSR3
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=s1}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=s2}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=sr}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=sra}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=srb}
C {iopin.sym} -900 -400 0 0 {name=p5 lab=vss}
