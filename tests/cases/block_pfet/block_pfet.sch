v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=p_length
W=p_width
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
