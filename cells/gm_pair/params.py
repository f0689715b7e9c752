# ==================================================================
# params.py  Transconductor pair and its bias reference
# ==================================================================
kit           = "sky130"
primitive     = "array"
length        = 0.3       # um
dummies       = 1
gate_contacts = "both"
routing       = "bands"
track_width   = 1.2       # um, gate tracks
spine_width   = 4.0       # um, 1.5 mA a side well below half the met1 limit

# 36 fingers of 8.5 um and 91.8 um2 of gate a side, as the mixer's M1 and M2, cross-coupled over
# the outer rows. The reference is one finger of 10.2 um (N = 30) in the middle row, on their
# common centroid.
width        = {"A": 8.5, "B": 8.5, "C": 10.2}
unit_fingers = {"A": 18, "B": 18, "C": 1}
rows = [
    "A B",
    "C",
    "B A",
]

# drain, gate, source; the sources stay apart for their own degeneration
devices = {
    "A": ("da", "ga", "sa"),
    "B": ("db", "gb", "sb"),
    "C": ("dr", "gr", "sr"),
}
bulk            = "vss"
matched         = [["A", "B"], ["A+B", "C"]]
rf              = ["A", "B"]
gate_resistance = ["A", "B"]

# the reference's source path is drawn at 30 times a side's, so that the mirror holds its ratio
ballast = {"sr": 203}

# B's spines mirror A's, so that both sides see the same source and gate paths
right_spines = ["db", "gb", "sb"]
