# ==================================================================
# params.py  Four rows sharing lower gate bars, with dummies
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 1.0
length        = 0.15
fingers       = 3
multiplier    = 4
dummies       = 2
gate_contacts = "both"
