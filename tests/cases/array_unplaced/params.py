# ==================================================================
# params.py  Device declared but placed in no row
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.15
unit_fingers = 2
rows         = ["AA"]
devices      = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
matched      = [["A", "B"]]
rf           = []
