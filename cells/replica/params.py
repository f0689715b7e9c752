# ==================================================================
# params.py  Replica switch of the bias reference
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 5.0       # um per finger
length        = 0.15      # um, the switches' length
fingers       = 1
multiplier    = 1
dummies       = 0
gate_contacts = "one"
