# ----------------------------------------------------------------------------
# infeasible.toml      Rules that no sizing meets
# ----------------------------------------------------------------------------

title = "infeasible case: p1 above 0.7 and below 0.3"
step  = 1e-7

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 1.0

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 1.0

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2"

[[rule]]
name = "above"
expr = "p1 - 0.7"

[[rule]]
name = "below"
expr = "0.3 - p1"
