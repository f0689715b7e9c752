# ==================================================================
# params.py  Bias decoupling capacitor of the mixer
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 20.0      # um, the mixer's decouple_side
length    = 20.0      # um

rows = ["A"]

devices = {
    "A": ("ibias", "vss"),
}
bulk = "vss"
