# ==================================================================
# params.py  Small pair held to the gate-resistance limit
# ==================================================================
kit             = "sky130"
primitive       = "array"
width           = 1.0
length          = 0.15
unit_fingers    = 2
rows            = ["ABBA"]
devices         = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
matched         = [["A", "B"]]
rf              = ["A", "B"]
gate_resistance = ["A", "B"]
