# ==================================================================
# params.py  Devices table left open
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35
length    = 2.0
rows      = ["ABBA"]
devices   = {"A": ("pa", "m"), "B": ("pb", "m")
matched   = [["A", "B"]]
