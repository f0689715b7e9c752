# ==================================================================
# params.py  Block whose size sits on a pfet
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"p_length": 0.15, "p_width": 1.0}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
