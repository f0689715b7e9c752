# ==================================================================
# params.py  Units on two source nets sharing one strip
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.3
unit_fingers = 2
rows         = ["ABBA"]
devices      = {"A": ("da", "ga", "sa"), "B": ("db", "gb", "sb")}
matched      = [["A", "B"]]
rf           = []
