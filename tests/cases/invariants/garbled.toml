# Garbled invariants: the centroid table has no tolerance.
[centroid]
tolerance = "five nanometres"
