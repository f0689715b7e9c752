v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=pa}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=pa}
N 0 30 0 60 {lab=a1}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=a1}
N -20 0 -60 0 {lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA1
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
N 200 -30 200 -60 {lab=a1}
C {lab_pin.sym} 200 -60 0 0 {name=l4 lab=a1}
N 200 30 200 60 {lab=a2}
C {lab_pin.sym} 200 60 0 0 {name=l5 lab=a2}
N 180 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RA2
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
N 400 -30 400 -60 {lab=a2}
C {lab_pin.sym} 400 -60 0 0 {name=l7 lab=a2}
N 400 30 400 60 {lab=a3}
C {lab_pin.sym} 400 60 0 0 {name=l8 lab=a3}
N 380 0 340 0 {lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RA3
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
N 600 -30 600 -60 {lab=a3}
C {lab_pin.sym} 600 -60 0 0 {name=l10 lab=a3}
N 600 30 600 60 {lab=m}
C {lab_pin.sym} 600 60 0 0 {name=l11 lab=m}
N 580 0 540 0 {lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RA4
W=width
L=length
model=res_high_po
spiceprefix=X
mult=1}
N 800 -30 800 -60 {lab=pb}
C {lab_pin.sym} 800 -60 0 0 {name=l13 lab=pb}
N 800 30 800 60 {lab=m}
C {lab_pin.sym} 800 60 0 0 {name=l14 lab=m}
N 780 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB
W=width
L=length
model=res_high_po
spiceprefix=X
mult=B_units}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=pa}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=pb}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=m}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=a1}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=a2}
C {iopin.sym} -900 -400 0 0 {name=p5 lab=a3}
C {iopin.sym} -900 -360 0 0 {name=p6 lab=vss}
