# ----------------------------------------------------------------------------
# infeasible_start.toml      Convex case from its own start outside the rules
# ----------------------------------------------------------------------------

# The quarter circle of the convex case, solved from its own start alone.
# The start (1.9, 1.9) lies outside the circle about (1, 1), so each
# individual minimum begins with the phase-one solve.

title = "convex case from an infeasible start"
step  = 1e-7

[start]
p1 = 1.9
p2 = 1.9

[settings]
starts = 0

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 2.0

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 2.0

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2"

[[rule]]
name = "circle"
expr = "1 - (p1 - 1)**2 - (p2 - 1)**2"

[front]
lo     = 0.0
hi     = 1.0
f2     = "1 - sqrt(1 - (f1 - 1)**2)"
active = ["circle"]
