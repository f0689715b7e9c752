# ==================================================================
# params.py  Block with a width past any drawable layout
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"gm_width": 1000000.0, "gm_length": 0.3, "gm_fingers": 60}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
