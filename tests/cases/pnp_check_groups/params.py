# ==================================================================
# params.py  Two matched pnp groups sharing one centre unit
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68      # um, sky130_fd_pr__pnp_05v5_W0p68L0p68
dummies   = 1

rows = [
    "BCB",
    "CAC",
    "BCB",
]
devices = {"A": "ea", "B": "eb", "C": "ec"}
base    = "b"
bulk    = "vss"
matched = [["A", "B"], ["A", "C"]]
