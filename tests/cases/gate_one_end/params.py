# ==================================================================
# params.py  Four fingers of 8.5 um, gates contacted at one end
# ==================================================================
kit           = "sky130"
primitive     = "array"
width         = 8.5
length        = 0.3
unit_fingers  = 4
gate_contacts = "one"
rows          = ["A"]
devices       = {"A": ("d", "g", "s")}
matched       = []
rf            = []
