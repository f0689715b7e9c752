# ==================================================================
# params.py  Block with a size of zero
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"gm_width": 0.0, "gm_length": 0.3, "gm_fingers": 60}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
