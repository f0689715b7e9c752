# ==================================================================
# params.py  Matched one to eight pnp array ringed by dummies
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68      # um, sky130_fd_pr__pnp_05v5_W0p68L0p68
dummies   = 1

rows = [
    "BBB",
    "BAB",
    "BBB",
]
devices = {"A": "ea", "B": "eb"}
base    = "b"
bulk    = "vss"
matched = [["A", "B"]]
