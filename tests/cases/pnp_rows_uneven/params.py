# ==================================================================
# params.py  Rows of unequal length
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68
dummies   = 1
rows      = ["BBB", "BA", "BBB"]
devices   = {"A": "ea", "B": "eb"}
matched   = [["A", "B"]]
