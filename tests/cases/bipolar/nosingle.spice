* pnp_octet with its single unit left out, written for the tests in the form Magic extracts it
.subckt pnp_octet ea eb b vss
X0 vss b__label0xt0 b__label0xt5 sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 vss b__label0xt0 eb__label2xt0 sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 vss b__label0xt0 eb__label2xt1 sky130_fd_pr__pnp_05v5_W0p68L0p68
X4 vss b__label0xt0 eb__label2xt2 sky130_fd_pr__pnp_05v5_W0p68L0p68
X5 vss b__label0xt0 eb__label2xt3 sky130_fd_pr__pnp_05v5_W0p68L0p68
X6 vss b__label0xt0 eb__label2xt4 sky130_fd_pr__pnp_05v5_W0p68L0p68
X7 vss b__label0xt0 eb__label2xt5 sky130_fd_pr__pnp_05v5_W0p68L0p68
X8 vss b__label0xt0 eb__label2xt6 sky130_fd_pr__pnp_05v5_W0p68L0p68
X9 vss b__label0xt0 eb__label2xt7 sky130_fd_pr__pnp_05v5_W0p68L0p68
Rw0 ea ea__label3xt0 1.5
.ends pnp_octet
