# ==================================================================
# params.py  Body one step below the kit's least width
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.30
length    = 2.0
rows      = ["ABBA"]
devices   = {"A": ("pa", "m"), "B": ("pb", "m")}
matched   = [["A", "B"]]
