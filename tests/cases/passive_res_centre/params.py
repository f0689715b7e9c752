# ==================================================================
# params.py  Resistor pair with its one B unit on the centroid
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35      # um
length    = 2.0       # um
dummies   = 1

rows = ["ABA"]

devices = {
    "A": ("pa", "m"),
    "B": ("pb", "m"),
}
bulk    = "vss"
matched = [["A", "B"]]
