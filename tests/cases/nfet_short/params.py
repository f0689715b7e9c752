# ==================================================================
# params.py  One grid below the least gate length
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 0.42
length        = 0.145
fingers       = 1
