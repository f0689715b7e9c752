# ==================================================================
# params.py  One row of 200000 units
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.15
unit_fingers = 2
rows         = ["A" * 200000]
devices      = {"A": ("da", "ga", "s")}
matched      = []
rf           = []
