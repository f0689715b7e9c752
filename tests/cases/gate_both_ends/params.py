# ==================================================================
# params.py  Four fingers of 8.5 um, gates contacted at both ends
# ==================================================================
kit           = "sky130"
primitive     = "array"
width         = 8.5
length        = 0.3
unit_fingers  = 4
gate_contacts = "both"
rows          = ["A"]
devices       = {"A": ("d", "g", "s")}
matched       = []
rf            = []
