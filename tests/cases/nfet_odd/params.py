# ==================================================================
# params.py  Odd finger count, two dummies and three rows
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 1.0
length        = 0.3
fingers       = 3
multiplier    = 3
dummies       = 2
gate_contacts = "one"
