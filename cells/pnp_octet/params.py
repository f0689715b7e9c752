# ==================================================================
# params.py  One to eight pnp_05v5 array of the smaller emitter
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68      # um, sky130_fd_pr__pnp_05v5_W0p68L0p68
dummies   = 1

# A bandgap core's pair: one unit in the middle of eight, both on one centroid, ringed by dummies.
rows = [
    "BBB",
    "BAB",
    "BBB",
]
devices = {"A": "ea", "B": "eb"}
base    = "b"
bulk    = "vss"
matched = [["A", "B"]]
