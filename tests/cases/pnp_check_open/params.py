# ==================================================================
# params.py  One to eight pnp array with no dummies and no match
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68      # um, sky130_fd_pr__pnp_05v5_W0p68L0p68
dummies   = 0

rows = [
    "BBB",
    "BAB",
    "BBB",
]
devices = {"A": "ea", "B": "eb"}
base    = "b"
bulk    = "vss"
