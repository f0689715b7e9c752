# ==================================================================
# params.py  Block with half a finger in its schematic
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"gm_length": 0.3, "gm_width": 8.5}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
