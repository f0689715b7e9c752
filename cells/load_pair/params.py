# ==================================================================
# params.py  Load resistors of the mixer
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 1.41      # um, the mixer's load_width
length    = 1.3       # um, the mixer's load_length
dummies   = 1

# One unit a load, side by side between dummies. A common centroid needs two units a member,
# which the mixer's single-unit loads do not have.
rows = ["AB"]

devices = {
    "A": ("vdd", "if_p"),
    "B": ("vdd", "if_n"),
}
bulk        = "vss"
track_width = 0.8
