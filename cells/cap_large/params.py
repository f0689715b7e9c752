# ==================================================================
# params.py  Large common-centroid MiM pair
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 40.0      # um
length    = 40.0      # um

rows = [
    "ABBA",
    "BAAB",
]

devices = {
    "A": ("ta", "ba"),
    "B": ("tb", "bb"),
}
bulk    = "vss"
matched = [["A", "B"]]
