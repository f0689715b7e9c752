# ==================================================================
# params.py  Matched resistor pair that asks for no dummies
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35      # um
length    = 2.0       # um
dummies   = 0

rows = ["ABBA"]

devices = {
    "A": ("pa", "m"),
    "B": ("pb", "m"),
}
bulk    = "vss"
matched = [["A", "B"]]
