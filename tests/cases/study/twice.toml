# ==================================================================
# twice.toml  A corner defined again under an included file
# ==================================================================
include = ["tests/cases/study/own_corners.toml"]

[[corner]]
name    = "ss_hot_low_rchigh"
process = "ss"
vdd     = 1.62
temp    = 125
