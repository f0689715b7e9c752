# ==================================================================
# params.py  One pnp_05v5 unit of the smaller emitter
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68      # um, sky130_fd_pr__pnp_05v5_W0p68L0p68
dummies   = 0

rows    = ["A"]
devices = {"A": "e"}
base    = "b"
bulk    = "vss"
