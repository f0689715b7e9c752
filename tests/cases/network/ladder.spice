* ladder, series and parallel networks worked out by hand
* g: 2 + 40 || 40 = 22 ohm to its two gates
* h: 1 + (10 || (10 + 10 || 10)) = 7 ohm to its three gates
* s: 4 + 6 = 10 ohm to the sources of the fingers, the dummy on s__3 left out
* d: 3 || 3 = 1.5 ohm to the drains
.subckt ladder d g h s vss
X0 d__0 g__t0 s__0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 s__0 g__t1 d__1 vss sky130_fd_pr__nfet_01v8
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 d__1 h__t0 s__0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 d__0 h__t1 s__0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 d__1 h__t2 s__0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 s__3 s__4 s__3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 g g__n0 2
Rw1 g__n0 g__t0 40
Rw2 g__n0 g__t1 40
Rw3 h h__a 1
Rw4 h__a h__t0 10
Rw5 h__a h__b 10
Rw6 h__b h__t1 10
Rw7 h__b h__t2
+ 10
Rw8 s s__n0 4
Rw9 s__n0 s__0 6
Rw10 s__n0 s__3 1
Rw11 s__3 s__4 0.5
Rw12 d d__0 3
Rw13 d d__1 3
Cw0 g__n0 d__0 1.5e-15
.ends ladder
