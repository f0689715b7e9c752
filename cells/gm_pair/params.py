# ==================================================================
# params.py  Transconductor pair, common centroid in two rows
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 5.0       # um per finger
length       = 0.3       # um
unit_fingers = 2
dummies      = 1

# 20 units of A and of B, 60 um2 of gate each
rows = [
    "AAAAA BBBBBBBBBB AAAAA",
    "BBBBB AAAAAAAAAA BBBBB",
]

# drain, gate, source; the sources stay apart for their own degeneration
devices = {
    "A": ("da", "ga", "sa"),
    "B": ("db", "gb", "sb"),
}
bulk    = "vss"
matched = [["A", "B"]]
rf      = ["A", "B"]
