# ==================================================================
# params.py  Large nfet_01v8, two rows of 24 fingers
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 5.0       # um per finger
length        = 0.18      # um
fingers       = 24
multiplier    = 2
dummies       = 1
gate_contacts = "both"
