# ==================================================================
# limits.toml  Spec rows with garbled or absent limits
# ==================================================================

[[spec]]
name   = "lo_if_isolation"
figure = "isolation.lo_if_db"
min    = 35.0
unit   = "dB"

[[spec]]
name   = "conversion_gain"
figure = "conversion.gain_db"
min    = "8.6"
unit   = "dB"

[[spec]]
name   = "supply_current"
figure = "conversion.supply_ma"
max    = true
unit   = "mA"

[[spec]]
name   = "input_noise"
figure = "static.noise_nv"
unit   = "nV/rtHz"
