# ==================================================================
# params.py  LO common-mode sense resistors of the mixer
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35      # um, the mixer's sense_width
length    = 20.0      # um, the mixer's sense_length
dummies   = 1

rows = ["AB"]

devices = {
    "A": ("lo_p", "locm"),
    "B": ("lo_n", "locm"),
}
bulk = "vss"
