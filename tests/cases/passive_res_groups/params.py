# ==================================================================
# params.py  Two matched resistor pairs, one to a row
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35      # um
length    = 2.0       # um
dummies   = 1

rows = [
    "ABBA",
    "CDDC",
]

devices = {
    "A": ("pa", "m"),
    "B": ("pb", "m"),
    "C": ("pc", "n"),
    "D": ("pd", "n"),
}
bulk    = "vss"
matched = [["A", "B"], ["C", "D"]]
