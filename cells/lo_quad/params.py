# ==================================================================
# params.py  Cross-coupled switching quad in one row
# ==================================================================
kit          = "sky130"
primitive    = "array"
width        = 5.0       # um per finger
length       = 0.15      # um
unit_fingers = 8
dummies      = 1

# A and C on lo_p, B and D on lo_n, two units of 8 fingers each, as the mixer's switches
rows = ["ABBA DCCD"]

devices = {
    "A": ("if_p", "lo_p", "x1"),
    "B": ("if_n", "lo_n", "x1"),
    "C": ("if_n", "lo_p", "x2"),
    "D": ("if_p", "lo_n", "x2"),
}
bulk    = "vss"
matched = [["A", "B"], ["C", "D"], ["A+C", "B+D"], ["A+D", "B+C"]]
rf      = ["A", "B", "C", "D"]
