# ==================================================================
# params.py  Six fingers of 10.2 um, gates contacted at both ends
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 10.2
length        = 0.15
fingers       = 6
gate_contacts = "both"
