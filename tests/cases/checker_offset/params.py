# ==================================================================
# params.py  Pair whose centroids lie 320 nm apart
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0
length       = 0.15
unit_fingers = 2

# The second row puts A one unit pitch (0.96 um) left of B and holds a third of each device's
# fingers, so the centroids part by 0.96 / 3 = 0.32 um along x.
rows         = ["ABBA", "AB"]
devices      = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
matched      = [["A", "B"]]
rf           = []
