# ==================================================================
# params.py  Degeneration of both sides and the reference's chain
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 5.73      # um, the mixer's degen_width
length    = 0.51      # um, the mixer's degen_length
dummies   = 1

# Ten units in parallel a side (A, B) and three in series for the reference (C), so that the
# chain is 30 times a side. A and B are mirror images of each other about the column of C units,
# and each has its centroid on the middle C, so both sides also see the same wiring.
rows = [
    "ABBCAAB",
    "ABBACBAAB",
    "BAACBBA",
]

devices = {
    "A": ("s1", "vss"),
    "B": ("s2", "vss"),
    "C": ("sr", "sra", "srb", "vss"),
}
bulk    = "vss"
matched = [["A", "B"], ["A+B", "C"]]

# Wide tracks fed from met3 spines over the middle keep a side's wiring near 0.3 ohm beside its
# 10 ohm. The reference's own track is narrower, so that its chain stays 30 times a side with
# the wiring counted.
track_width = {"s1": 4.0, "s2": 4.0, "vss": 4.0, "sr": 1.0, "sra": 2.0, "srb": 2.0}
spines      = ["s1", "sra", "vss", "srb", "s2"]
