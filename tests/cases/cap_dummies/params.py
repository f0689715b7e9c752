# ==================================================================
# params.py  Dummies asked of a MiM array, which has none
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 5.0
length    = 5.0
dummies   = 1
rows      = ["AB", "BA"]
devices   = {"A": ("ta", "ba"), "B": ("tb", "bb")}
matched   = [["A", "B"]]
