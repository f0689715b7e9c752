# ==================================================================
# garbled.toml  A configuration that is no valid TOML
# ==================================================================

[[spec]]
name = "lo_if_isolation"
min  = 35.0 dB
