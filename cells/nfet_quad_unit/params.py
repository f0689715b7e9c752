# ==================================================================
# params.py  Switching-quad unit device
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 5.0       # um per finger
length        = 0.15      # um
fingers       = 8
multiplier    = 1
dummies       = 1
gate_contacts = "both"
