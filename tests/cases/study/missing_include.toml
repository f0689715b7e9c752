# ==================================================================
# missing_include.toml  An include that names no file
# ==================================================================
include = ["tests/cases/study/absent.toml"]

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
