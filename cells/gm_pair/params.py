# ==================================================================
# params.py  Transconductor pair, common centroid in two rows
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 5.1       # um per finger
length       = 0.3       # um
unit_fingers = 6
dummies      = 1

# 10 units of A and of B, 60 fingers and 91.8 um2 of gate each, as the mixer's M1 and M2,
# cross-coupled over two rows
rows = [
    "AAAAA BBBBB",
    "BBBBB AAAAA",
]

# drain, gate, source; the sources stay apart for their own degeneration
devices = {
    "A": ("da", "ga", "sa"),
    "B": ("db", "gb", "sb"),
}
bulk    = "vss"
matched = [["A", "B"]]
rf      = ["A", "B"]
