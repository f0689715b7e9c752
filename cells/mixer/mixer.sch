v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}
T {Gilbert down-conversion mixer} -400 -700 0 0 0.6 0.6 {}
T {loads} -400 -560 0 0 0.4 0.4 {}
N -200 -530 -200 -560 {lab=vdd}
C {lab_pin.sym} -200 -560 0 0 {name=l1 lab=vdd}
N -200 -470 -200 -440 {lab=if_p}
C {lab_pin.sym} -200 -440 0 0 {name=l2 lab=if_p}
N -220 -500 -260 -500 {lab=vss}
C {lab_pin.sym} -260 -500 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -500 0 0 {name=RL1
W=load_width
L=load_length
model=res_high_po
spiceprefix=X
mult=1}
N 200 -530 200 -560 {lab=vdd}
C {lab_pin.sym} 200 -560 0 0 {name=l4 lab=vdd}
N 200 -470 200 -440 {lab=if_n}
C {lab_pin.sym} 200 -440 0 0 {name=l5 lab=if_n}
N 180 -500 140 -500 {lab=vss}
C {lab_pin.sym} 140 -500 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RL2
W=load_width
L=load_length
model=res_high_po
spiceprefix=X
mult=1}
T {switching quad} -400 -380 0 0 0.4 0.4 {}
N -380 -330 -380 -360 {lab=if_p}
C {lab_pin.sym} -380 -360 0 0 {name=l7 lab=if_p}
N -420 -300 -460 -300 {lab=lo_p}
C {lab_pin.sym} -460 -300 0 0 {name=l8 lab=lo_p}
N -380 -270 -380 -240 {lab=x1}
C {lab_pin.sym} -380 -240 0 0 {name=l9 lab=x1}
N -380 -300 -340 -300 {lab=vss}
C {lab_pin.sym} -340 -300 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M3
L=switch_length
W=switch_width
nf=switch_fingers
mult=1
ad=switch_drain_area
as=switch_source_area
pd=switch_drain_perimeter
ps=switch_source_perimeter
nrd=switch_drain_squares
nrs=switch_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -130 -330 -130 -360 {lab=if_n}
C {lab_pin.sym} -130 -360 0 0 {name=l11 lab=if_n}
N -170 -300 -210 -300 {lab=lo_n}
C {lab_pin.sym} -210 -300 0 0 {name=l12 lab=lo_n}
N -130 -270 -130 -240 {lab=x1}
C {lab_pin.sym} -130 -240 0 0 {name=l13 lab=x1}
N -130 -300 -90 -300 {lab=vss}
C {lab_pin.sym} -90 -300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=M4
L=switch_length
W=switch_width
nf=switch_fingers
mult=1
ad=switch_drain_area
as=switch_source_area
pd=switch_drain_perimeter
ps=switch_source_perimeter
nrd=switch_drain_squares
nrs=switch_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 170 -330 170 -360 {lab=if_n}
C {lab_pin.sym} 170 -360 0 0 {name=l15 lab=if_n}
N 130 -300 90 -300 {lab=lo_p}
C {lab_pin.sym} 90 -300 0 0 {name=l16 lab=lo_p}
N 170 -270 170 -240 {lab=x2}
C {lab_pin.sym} 170 -240 0 0 {name=l17 lab=x2}
N 170 -300 210 -300 {lab=vss}
C {lab_pin.sym} 210 -300 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=M5
L=switch_length
W=switch_width
nf=switch_fingers
mult=1
ad=switch_drain_area
as=switch_source_area
pd=switch_drain_perimeter
ps=switch_source_perimeter
nrd=switch_drain_squares
nrs=switch_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 -330 420 -360 {lab=if_p}
C {lab_pin.sym} 420 -360 0 0 {name=l19 lab=if_p}
N 380 -300 340 -300 {lab=lo_n}
C {lab_pin.sym} 340 -300 0 0 {name=l20 lab=lo_n}
N 420 -270 420 -240 {lab=x2}
C {lab_pin.sym} 420 -240 0 0 {name=l21 lab=x2}
N 420 -300 460 -300 {lab=vss}
C {lab_pin.sym} 460 -300 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M6
L=switch_length
W=switch_width
nf=switch_fingers
mult=1
ad=switch_drain_area
as=switch_source_area
pd=switch_drain_perimeter
ps=switch_source_perimeter
nrd=switch_drain_squares
nrs=switch_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {transconductor} -400 -160 0 0 0.4 0.4 {}
N -180 -110 -180 -140 {lab=x1}
C {lab_pin.sym} -180 -140 0 0 {name=l23 lab=x1}
N -220 -80 -260 -80 {lab=g1}
C {lab_pin.sym} -260 -80 0 0 {name=l24 lab=g1}
N -180 -50 -180 -20 {lab=s1}
C {lab_pin.sym} -180 -20 0 0 {name=l25 lab=s1}
N -180 -80 -140 -80 {lab=vss}
C {lab_pin.sym} -140 -80 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=M1
L=gm_length
W=gm_width
nf=gm_fingers
mult=1
ad=gm_drain_area
as=gm_source_area
pd=gm_drain_perimeter
ps=gm_source_perimeter
nrd=gm_drain_squares
nrs=gm_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -110 220 -140 {lab=x2}
C {lab_pin.sym} 220 -140 0 0 {name=l27 lab=x2}
N 180 -80 140 -80 {lab=g2}
C {lab_pin.sym} 140 -80 0 0 {name=l28 lab=g2}
N 220 -50 220 -20 {lab=s2}
C {lab_pin.sym} 220 -20 0 0 {name=l29 lab=s2}
N 220 -80 260 -80 {lab=vss}
C {lab_pin.sym} 260 -80 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M2
L=gm_length
W=gm_width
nf=gm_fingers
mult=1
ad=gm_drain_area
as=gm_source_area
pd=gm_drain_perimeter
ps=gm_source_perimeter
nrd=gm_drain_squares
nrs=gm_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 70 -180 40 {lab=s1}
C {lab_pin.sym} -180 40 0 0 {name=l31 lab=s1}
N -180 130 -180 160 {lab=vss}
C {lab_pin.sym} -180 160 0 0 {name=l32 lab=vss}
N -200 100 -240 100 {lab=vss}
C {lab_pin.sym} -240 100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -180 100 0 0 {name=RS1
W=degen_width
L=degen_length
model=res_high_po
spiceprefix=X
mult=degen_units}
N 220 70 220 40 {lab=s2}
C {lab_pin.sym} 220 40 0 0 {name=l34 lab=s2}
N 220 130 220 160 {lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l35 lab=vss}
N 200 100 160 100 {lab=vss}
C {lab_pin.sym} 160 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=RS2
W=degen_width
L=degen_length
model=res_high_po
spiceprefix=X
mult=degen_units}
N -500 -110 -500 -140 {lab=g1}
C {lab_pin.sym} -500 -140 0 0 {name=l37 lab=g1}
N -500 -50 -500 -20 {lab=rf_p}
C {lab_pin.sym} -500 -20 0 0 {name=l38 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -80 0 0 {name=CC1
W=couple_side
L=couple_side
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 500 -110 500 -140 {lab=g2}
C {lab_pin.sym} 500 -140 0 0 {name=l39 lab=g2}
N 500 -50 500 -20 {lab=rf_n}
C {lab_pin.sym} 500 -20 0 0 {name=l40 lab=rf_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -80 0 0 {name=CC2
W=couple_side
L=couple_side
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N -700 70 -700 40 {lab=ibias}
C {lab_pin.sym} -700 40 0 0 {name=l41 lab=ibias}
N -700 130 -700 160 {lab=g1}
C {lab_pin.sym} -700 160 0 0 {name=l42 lab=g1}
N -720 100 -760 100 {lab=vss}
C {lab_pin.sym} -760 100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 100 0 0 {name=RB1
W=bias_width
L=bias_length
model=res_high_po
spiceprefix=X
mult=1}
N 700 70 700 40 {lab=ibias}
C {lab_pin.sym} 700 40 0 0 {name=l44 lab=ibias}
N 700 130 700 160 {lab=g2}
C {lab_pin.sym} 700 160 0 0 {name=l45 lab=g2}
N 680 100 640 100 {lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RB2
W=bias_width
L=bias_length
model=res_high_po
spiceprefix=X
mult=1}
T {bias reference} 800 -380 0 0 0.4 0.4 {}
N 920 -330 920 -360 {lab=ibias}
C {lab_pin.sym} 920 -360 0 0 {name=l47 lab=ibias}
N 880 -300 840 -300 {lab=locm}
C {lab_pin.sym} 840 -300 0 0 {name=l48 lab=locm}
N 920 -270 920 -240 {lab=xr}
C {lab_pin.sym} 920 -240 0 0 {name=l49 lab=xr}
N 920 -300 960 -300 {lab=vss}
C {lab_pin.sym} 960 -300 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MREP
L=replica_length
W=replica_width
nf=replica_fingers
mult=1
ad=replica_drain_area
as=replica_source_area
pd=replica_drain_perimeter
ps=replica_source_perimeter
nrd=replica_drain_squares
nrs=replica_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -110 920 -140 {lab=xr}
C {lab_pin.sym} 920 -140 0 0 {name=l51 lab=xr}
N 880 -80 840 -80 {lab=ibias}
C {lab_pin.sym} 840 -80 0 0 {name=l52 lab=ibias}
N 920 -50 920 -20 {lab=sr}
C {lab_pin.sym} 920 -20 0 0 {name=l53 lab=sr}
N 920 -80 960 -80 {lab=vss}
C {lab_pin.sym} 960 -80 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MREF
L=ref_length
W=ref_width
nf=ref_fingers
mult=1
ad=ref_drain_area
as=ref_source_area
pd=ref_drain_perimeter
ps=ref_source_perimeter
nrd=ref_drain_squares
nrs=ref_source_squares
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 70 920 40 {lab=sr}
C {lab_pin.sym} 920 40 0 0 {name=l55 lab=sr}
N 920 130 920 160 {lab=sra}
C {lab_pin.sym} 920 160 0 0 {name=l56 lab=sra}
N 900 100 860 100 {lab=vss}
C {lab_pin.sym} 860 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 100 0 0 {name=RSR1
W=degen_width
L=degen_length
model=res_high_po
spiceprefix=X
mult=1}
N 920 220 920 190 {lab=sra}
C {lab_pin.sym} 920 190 0 0 {name=l58 lab=sra}
N 920 280 920 310 {lab=srb}
C {lab_pin.sym} 920 310 0 0 {name=l59 lab=srb}
N 900 250 860 250 {lab=vss}
C {lab_pin.sym} 860 250 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 250 0 0 {name=RSR2
W=degen_width
L=degen_length
model=res_high_po
spiceprefix=X
mult=1}
N 920 370 920 340 {lab=srb}
C {lab_pin.sym} 920 340 0 0 {name=l61 lab=srb}
N 920 430 920 460 {lab=vss}
C {lab_pin.sym} 920 460 0 0 {name=l62 lab=vss}
N 900 400 860 400 {lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 400 0 0 {name=RSR3
W=degen_width
L=degen_length
model=res_high_po
spiceprefix=X
mult=1}
N 1100 -110 1100 -140 {lab=ibias}
C {lab_pin.sym} 1100 -140 0 0 {name=l64 lab=ibias}
N 1100 -50 1100 -20 {lab=vss}
C {lab_pin.sym} 1100 -20 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -80 0 0 {name=CB
W=decouple_side
L=decouple_side
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 -330 1200 -360 {lab=lo_p}
C {lab_pin.sym} 1200 -360 0 0 {name=l66 lab=lo_p}
N 1200 -270 1200 -240 {lab=locm}
C {lab_pin.sym} 1200 -240 0 0 {name=l67 lab=locm}
N 1180 -300 1140 -300 {lab=vss}
C {lab_pin.sym} 1140 -300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RC1
W=sense_width
L=sense_length
model=res_high_po
spiceprefix=X
mult=1}
N 1350 -330 1350 -360 {lab=lo_n}
C {lab_pin.sym} 1350 -360 0 0 {name=l69 lab=lo_n}
N 1350 -270 1350 -240 {lab=locm}
C {lab_pin.sym} 1350 -240 0 0 {name=l70 lab=locm}
N 1330 -300 1290 -300 {lab=vss}
C {lab_pin.sym} 1290 -300 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -300 0 0 {name=RC2
W=sense_width
L=sense_length
model=res_high_po
spiceprefix=X
mult=1}
C {iopin.sym} -900 -600 0 0 {name=p0 lab=rf_p}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=rf_n}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=lo_p}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=lo_n}
C {iopin.sym} -900 -440 0 0 {name=p4 lab=if_p}
C {iopin.sym} -900 -400 0 0 {name=p5 lab=if_n}
C {iopin.sym} -900 -360 0 0 {name=p6 lab=ibias}
C {iopin.sym} -900 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p8 lab=vss}
