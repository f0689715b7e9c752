# ==================================================================
# params.py  MiM pair with its one B unit on the centroid
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 5.0       # um
length    = 5.0       # um

rows = ["ABA"]

devices = {
    "A": ("ta", "ba"),
    "B": ("tb", "bb"),
}
bulk    = "vss"
matched = [["A", "B"]]
