# ==================================================================
# params.py  Reference diode-connected inside the array
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.3
unit_fingers = 2
rows         = ["BAB"]
devices      = {"A": ("g", "g", "s"), "B": ("dout", "g", "s")}
matched      = [["A", "B"]]
rf           = []
