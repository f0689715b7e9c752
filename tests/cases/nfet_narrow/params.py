# ==================================================================
# params.py  One grid below the least transistor width
# ==================================================================
kit           = "sky130"
primitive     = "nfet"
width         = 0.415
length        = 0.15
fingers       = 1
