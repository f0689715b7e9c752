# ==================================================================
# params.py  Gilbert down-conversion mixer sizes and bias
# ==================================================================
kit       = "sky130"
primitive = "block"

# Sizes by the names the schematic carries; lengths and widths in um.
sizes = {
    # transconductor, 36 fingers of 8.5 um a side (91.8 um2 of gate)
    "gm_length":        0.3,
    "gm_width":         306.0,
    "gm_fingers":       36,

    # bias reference, one finger of 10.2 um (N = 30) at the same length, behind a replica switch
    "ref_length":       0.3,
    "ref_width":        10.2,
    "ref_fingers":      1,
    "replica_length":   0.15,
    "replica_width":    5.0,
    "replica_fingers":  1,

    # switching quad, 8 fingers of 10 um each
    "switch_length":    0.15,
    "switch_width":     80.0,
    "switch_fingers":   8,

    # degeneration: 10 units in parallel a side, 3 in series for the reference. Magic reads a body
    # 0.08 um shorter at each end and holds it to 0.35 um (P+ poly.1a), so 0.51 um is the shortest.
    "degen_width":      5.73,
    "degen_length":     0.51,
    "degen_units":      10,

    # loads, gate bias, LO common-mode sense
    "load_width":       1.41,
    "load_length":      1.3,
    "bias_width":       0.35,
    "bias_length":      8.0,
    "sense_width":      0.35,
    "sense_length":     20.0,

    # MiM capacitors, square
    "couple_side":      60.0,
    "decouple_side":    20.0,
}

# Library cells that draw the devices, by their part in the layout
parts = {
    "pair":         "gm_pair",        # M1, M2, MREF
    "quad":         "lo_quad",        # M3 to M6
    "replica":      "replica",        # MREP
    "loads":        "load_pair",      # RL1, RL2
    "degeneration": "degen_array",    # RS1, RS2, RSR1 to RSR3
    "bias":         "bias_pair",      # RB1, RB2
    "sense":        "sense_pair",     # RC1, RC2
    "coupling":     "couple_pair",    # CC1, CC2
    "decoupling":   "decouple_cap",   # CB
}

# Bias and LO drive that the benches apply
ibias_ua          = 50.0
lo_common_mode    = 1.05     # V, one value at every corner
lo_amplitude      = 0.2      # V, each of lo_p and lo_n
