# ----------------------------------------------------------------------------
# degenerate.toml      Objectives that do not conflict
# ----------------------------------------------------------------------------

# Both objectives are least at p = (0.2, 0.2), so the individual minima
# coincide and no front exists.

title = "degenerate case: one minimum for both objectives"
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
expr = "p1 + p2"

[[objective]]
name = "f2"
expr = "2 * p1 + p2"

[[rule]]
name = "floor"
expr = "minimum(p1, p2) - 0.2"
