# ==================================================================
# params.py  Top plate one step below the least MiM side
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 0.99
length    = 5.0
rows      = ["AB", "BA"]
devices   = {"A": ("ta", "ba"), "B": ("tb", "bb")}
matched   = [["A", "B"]]
