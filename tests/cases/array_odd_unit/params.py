# ==================================================================
# params.py  Unit of an odd finger count
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.3
unit_fingers = 3
rows         = ["AB"]
devices      = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
matched      = [["A", "B"]]
rf           = []
