# ==================================================================
# params.py  A kit that is not drawn here
# ==================================================================
kit           = "nokit"
primitive     = "nfet"
width         = 0.42
length        = 0.15
fingers       = 1
