# ==================================================================
# params.py  Block with a count as a resistor width
# ==================================================================
kit            = "sky130"
primitive      = "block"
sizes          = {"bias_units": 1, "bias_length": 8.0}
ibias_ua       = 50.0
lo_common_mode = 1.05
lo_amplitude   = 0.2
