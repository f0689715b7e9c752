# ==================================================================
# params.py  Emitter of a size that the kit does not model
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.5
dummies   = 1
rows      = ["BBB", "BAB", "BBB"]
devices   = {"A": "ea", "B": "eb"}
matched   = [["A", "B"]]
