# ==================================================================
# params.py  One to eight pnp_05v5 array of the larger emitter
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 3.4       # um, sky130_fd_pr__pnp_05v5_W3p40L3p40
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
