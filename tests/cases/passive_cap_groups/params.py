# ==================================================================
# params.py  Two matched MiM pairs, crossed over two rows
# ==================================================================
kit       = "sky130"
primitive = "capacitor"
width     = 5.0       # um
length    = 5.0       # um

rows = [
    "ABCD",
    "BADC",
]

devices = {
    "A": ("ta", "ba"),
    "B": ("tb", "bb"),
    "C": ("tc", "bc"),
    "D": ("td", "bd"),
}
bulk    = "vss"
matched = [["A", "B"], ["C", "D"]]
