# ==================================================================
# params.py  Emitter size left out
# ==================================================================
kit       = "sky130"
primitive = "pnp"
dummies   = 1
rows      = ["BBB", "BAB", "BBB"]
devices   = {"A": "ea", "B": "eb"}
matched   = [["A", "B"]]
