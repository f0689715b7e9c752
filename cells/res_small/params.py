# ==================================================================
# params.py  Small common-centroid res_high_po pair
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35      # um
length    = 2.0       # um
dummies   = 1

rows = ["ABBA"]

devices = {
    "A": ("pa", "m"),
    "B": ("pb", "m"),
}
bulk    = "vss"
matched = [["A", "B"]]
