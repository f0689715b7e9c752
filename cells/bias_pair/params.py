# ==================================================================
# params.py  Gate bias resistors of the mixer
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35      # um, the mixer's bias_width
length    = 8.0       # um, the mixer's bias_length
dummies   = 1

rows = ["AB"]

devices = {
    "A": ("ibias", "g1"),
    "B": ("ibias", "g2"),
}
bulk = "vss"
