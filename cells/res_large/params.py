# ==================================================================
# params.py  Large res_high_po array, a chain against parallel units
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 2.85      # um
length    = 10.0      # um
dummies   = 2

# A is four units in series and B four in parallel, both on one centroid.
rows = [
    "ABBA",
    "BAAB",
]

devices = {
    "A": ("pa", "a1", "a2", "a3", "m"),
    "B": ("pb", "m"),
}
bulk        = "vss"
matched     = [["A", "B"]]
track_width = 1.0
