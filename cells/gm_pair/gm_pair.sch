v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 20 -60 20 -90 {lab=da}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=da}
N -20 -30 -60 -30 {lab=ga}
C {lab_pin.sym} -60 -30 0 0 {name=l2 lab=ga}
N 20 0 20 30 {lab=sa}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sa}
N 20 -30 60 -30 {lab=vss}
C {lab_pin.sym} 60 -30 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M1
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
N 320 -60 320 -90 {lab=db}
C {lab_pin.sym} 320 -90 0 0 {name=l5 lab=db}
N 280 -30 240 -30 {lab=gb}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=gb}
N 320 0 320 30 {lab=sb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=sb}
N 320 -30 360 -30 {lab=vss}
C {lab_pin.sym} 360 -30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=M2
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
N 620 -60 620 -90 {lab=dr}
C {lab_pin.sym} 620 -90 0 0 {name=l9 lab=dr}
N 580 -30 540 -30 {lab=gr}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=gr}
N 620 0 620 30 {lab=sr}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=sr}
N 620 -30 660 -30 {lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=MREF
L=length
W=C_width
nf=C_fingers
mult=1
ad=C_drain_area
as=C_source_area
pd=C_drain_perimeter
ps=C_source_perimeter
nrd=C_drain_squares
nrs=C_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=da}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=db}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=dr}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=ga}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=gb}
C {iopin.sym} -900 -400 0 0 {name=p5 lab=gr}
C {iopin.sym} -900 -360 0 0 {name=p6 lab=sa}
C {iopin.sym} -900 -320 0 0 {name=p7 lab=sb}
C {iopin.sym} -900 -280 0 0 {name=p8 lab=sr}
C {iopin.sym} -900 -240 0 0 {name=p9 lab=vss}
