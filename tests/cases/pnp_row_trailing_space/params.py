# ==================================================================
# params.py  Rows ending in a space
# ==================================================================
kit       = "sky130"
primitive = "pnp"
emitter   = 0.68
dummies   = 1
rows      = ["BBB ", "BAB ", "BBB "]
devices   = {"A": "ea", "B": "eb"}
matched   = [["A", "B"]]
