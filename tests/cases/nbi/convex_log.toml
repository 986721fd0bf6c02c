# ----------------------------------------------------------------------------
# convex_log.toml      Convex case with both parameters log-scaled
# ----------------------------------------------------------------------------

# The quarter circle of the convex case, with each parameter scaled by the
# logarithm of a box from 0.01 to 2, as the sizes of a circuit are. The
# front lies where p1 or p2 falls to 0, so it is cut at 0.01, and the
# solver meets the circle in steps that are even in log p.

title = "convex case with log-scaled parameters"
step  = 1e-7

[[parameter]]
name = "p1"
lo   = 0.01
hi   = 2.0
log  = true

[[parameter]]
name = "p2"
lo   = 0.01
hi   = 2.0
log  = true

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2"

[[rule]]
name = "circle"
expr = "1 - (p1 - 1)**2 - (p2 - 1)**2"
