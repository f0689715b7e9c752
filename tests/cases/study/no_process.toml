# ==================================================================
# no_process.toml  A corner without its process
# ==================================================================

[[corner]]
name    = "tt"
vdd     = 1.80
temp    = 27
