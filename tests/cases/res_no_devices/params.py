# ==================================================================
# params.py  Rows placed without a devices table
# ==================================================================
kit       = "sky130"
primitive = "resistor"
width     = 0.35
length    = 2.0
rows      = ["ABBA"]
matched   = [["A", "B"]]
