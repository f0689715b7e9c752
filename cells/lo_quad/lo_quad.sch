v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
N 20 -60 20 -90 {lab=if_p}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=if_p}
N -20 -30 -60 -30 {lab=lo_p}
C {lab_pin.sym} -60 -30 0 0 {name=l2 lab=lo_p}
N 20 0 20 30 {lab=x1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
N 20 -30 60 -30 {lab=vss}
C {lab_pin.sym} 60 -30 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M3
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
N 320 -60 320 -90 {lab=if_n}
C {lab_pin.sym} 320 -90 0 0 {name=l5 lab=if_n}
N 280 -30 240 -30 {lab=lo_n}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=lo_n}
N 320 0 320 30 {lab=x1}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=x1}
N 320 -30 360 -30 {lab=vss}
C {lab_pin.sym} 360 -30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=M4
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
N 620 -60 620 -90 {lab=if_n}
C {lab_pin.sym} 620 -90 0 0 {name=l9 lab=if_n}
N 580 -30 540 -30 {lab=lo_p}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=lo_p}
N 620 0 620 30 {lab=x2}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=x2}
N 620 -30 660 -30 {lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=M5
L=length
W=width_C
nf=fingers_C
mult=1
ad=drain_area_C
as=source_area_C
pd=drain_perimeter_C
ps=source_perimeter_C
nrd=squares_C
nrs=squares_C
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -60 920 -90 {lab=if_p}
C {lab_pin.sym} 920 -90 0 0 {name=l13 lab=if_p}
N 880 -30 840 -30 {lab=lo_n}
C {lab_pin.sym} 840 -30 0 0 {name=l14 lab=lo_n}
N 920 0 920 30 {lab=x2}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=x2}
N 920 -30 960 -30 {lab=vss}
C {lab_pin.sym} 960 -30 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -30 0 0 {name=M6
L=length
W=width_D
nf=fingers_D
mult=1
ad=drain_area_D
as=source_area_D
pd=drain_perimeter_D
ps=source_perimeter_D
nrd=squares_D
nrs=squares_D
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=if_p}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=if_n}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=lo_p}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=lo_n}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=x1}
C {iopin.sym} -900 -400 0 0 {name=p5 lab=x2}
C {iopin.sym} -900 -360 0 0 {name=p6 lab=vss}
