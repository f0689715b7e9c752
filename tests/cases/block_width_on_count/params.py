# ==================================================================
# params.py  Block with a width as a resistor count
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"bias_width": 1.41, "bias_length": 8.0}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
