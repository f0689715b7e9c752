# ==================================================================
# params.py  Unmatched pnp pair that asks for a dummy ring
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68      # um, sky130_fd_pr__pnp_05v5_W0p68L0p68
dummies   = 1

rows    = ["AB"]
devices = {"A": "ea", "B": "eb"}
base    = "b"
bulk    = "vss"
