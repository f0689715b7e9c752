# ==================================================================
# params.py  RF coupling capacitors of the mixer
# ==================================================================
kit       = "sky130"
primitive = "capacitor"

# Each capacitor is the mixer's 60 um square drawn as two units of 60 by 30 um, crossed so that
# both share one centroid. The gates take the top plates, away from the substrate.
width  = 60.0         # um
length = 30.0         # um
rows = [
    "AB",
    "BA",
]

devices = {
    "A": ("g1", "rf_p"),
    "B": ("g2", "rf_n"),
}
bulk    = "vss"
matched     = [["A", "B"]]
track_width = 2.0
