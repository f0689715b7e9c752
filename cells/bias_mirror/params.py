# ==================================================================
# params.py  1:30 current mirror of unit fingers
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0       # um per finger
length       = 0.3       # um
unit_fingers = 2
dummies      = 1

# one reference unit A at the centre of 30 output units B
rows = [
    "BBBBBBBBBB",
    "BBBBBABBBBB",
    "BBBBBBBBBB",
]

devices = {
    "A": ("dref", "g", "s"),
    "B": ("dout", "g", "s"),
}
bulk    = "vss"
matched = [["A", "B"]]
rf      = []
