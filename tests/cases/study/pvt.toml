# ==================================================================
# pvt.toml  Full-corner set with a corner that repeats another
# ==================================================================
include = ["tests/cases/study/own_corners.toml"]

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_rchigh"
process = "ss"
vdd     = 1.80
temp    = 27
res     = "high"
cap     = "high"
