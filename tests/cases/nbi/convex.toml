# ----------------------------------------------------------------------------
# convex.toml      Convex analytic case: quarter circle
# ----------------------------------------------------------------------------

# Both objectives are the parameters themselves, inside a unit circle about
# (1, 1). The front is the lower-left quarter of that circle, from (0, 1) to
# (1, 0), and the circle rule is active at every point. A rule held eps
# tighter moves each point along the quasi-normal (-r1, -r2) by eps over the
# rule's slope in that direction, which gives the sensitivities below.

title = "convex case: lower-left quarter of a circle"
step  = 1e-7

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

[[front.sensitivity]]
rule = "circle"
lo   = 0.0
hi   = 1.0
f1   = "r1 / (2 * (r1 * (1 - f1) + r2 * (1 - f2)))"
f2   = "r2 / (2 * (r1 * (1 - f1) + r2 * (1 - f2)))"
