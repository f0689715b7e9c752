# ==================================================================
# params.py  Small common-centroid MiM pair
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 5.0       # um
length    = 5.0       # um

rows = [
    "AB",
    "BA",
]

devices = {
    "A": ("ta", "ba"),
    "B": ("tb", "bb"),
}
bulk    = "vss"
matched = [["A", "B"]]
