# ==================================================================
# own_corners.toml  A project corner at a point of ss_rchigh
# ==================================================================

[[corner]]
name    = "ss_hot_low_rchigh"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
