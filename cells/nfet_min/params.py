# ==================================================================
# params.py  Minimum nfet_01v8, one finger
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 0.42      # um per finger, the kit's least (difftap.2)
length        = 0.15      # um, the kit's least (poly.1a)
fingers       = 1
multiplier    = 1
dummies       = 0
gate_contacts = "one"
