# ==================================================================
# params.py  Rows that cannot be centred on the grid
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.155
unit_fingers = 2
rows         = ["ABBA", "A B"]
devices      = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
matched      = [["A", "B"]]
rf           = []
