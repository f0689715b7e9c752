# ==================================================================
# params.py  Cross-coupled switching quad in one row
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 10.0      # um per finger
length       = 0.15      # um
unit_fingers = 4
dummies      = 1
track_width  = 1.2       # um, 1.5 mA into each of x1 and x2 at half the met2 limit

# A and C on lo_p, B and D on lo_n, two units of 4 fingers each, as the mixer's switches
rows = ["ABBA DCCD"]

# The row's mirror exchanges A with D and B with C, so lo_p with lo_n and x1 with x2: the LO tracks
# cross at the middle and x1 and x2 keep to their own halves at one height, so that each track's
# mirror image is its partner's.
crossed = True

devices = {
    "A": ("if_p", "lo_p", "x1"),
    "B": ("if_n", "lo_n", "x1"),
    "C": ("if_n", "lo_p", "x2"),
    "D": ("if_p", "lo_n", "x2"),
}
bulk    = "vss"
matched = [["A", "B"], ["C", "D"], ["A+C", "B+D"], ["A+D", "B+C"]]
rf      = ["A", "B", "C", "D"]
