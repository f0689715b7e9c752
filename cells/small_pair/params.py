# ==================================================================
# params.py  Small differential pair with a shared source
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 1.0       # um per finger
length       = 0.15      # um
unit_fingers = 2
dummies      = 1

rows = ["ABBA"]

devices = {
    "A": ("da", "ga", "s"),
    "B": ("db", "gb", "s"),
}
bulk    = "vss"
matched = [["A", "B"]]
rf      = []
