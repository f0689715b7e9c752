# Invariants with a TOML syntax error, a value missing after the equals sign.
[centroid]
tolerance_um =
