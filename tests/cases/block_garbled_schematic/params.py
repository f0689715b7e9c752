# ==================================================================
# params.py  Block whose schematic has an unclosed brace
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"gm_length": 0.3, "gm_width": 8.5, "gm_fingers": 1}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
