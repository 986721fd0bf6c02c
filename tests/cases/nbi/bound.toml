# ----------------------------------------------------------------------------
# bound.toml      Analytic case held by a box bound
# ----------------------------------------------------------------------------

# f2 falls with p3, whose box ends at 0.4, so the upper bound of p3 holds
# every point beside the circle rule. The front is the convex case's quarter
# circle lowered by 0.2. Holding p3 eps below 0.4 raises f2 by 0.5 eps,
# which moves each point along the quasi-normal as given below.

title = "bound case: quarter circle held by the box of p3"
step  = 1e-7

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 2.0

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 2.0

[[parameter]]
name = "p3"
lo   = 0.0
hi   = 0.4

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2 - 0.5 * p3"

[[rule]]
name = "circle"
expr = "1 - (p1 - 1)**2 - (p2 - 1)**2"

[front]
lo     = 0.0
hi     = 1.0
f2     = "0.8 - sqrt(1 - (f1 - 1)**2)"
active = ["circle", "upper_bound(p3)"]

[[front.sensitivity]]
rule = "circle"
lo   = 0.0
hi   = 1.0
f1   = "r1 / (2 * (r1 * (1 - f1) + r2 * (0.8 - f2)))"
f2   = "r2 / (2 * (r1 * (1 - f1) + r2 * (0.8 - f2)))"

[[front.sensitivity]]
rule = "upper_bound(p3)"
lo   = 0.0
hi   = 1.0
f1   = "0.5 * r1 / (r2 - r1 * (f1 - 1) / sqrt(1 - (f1 - 1)**2))"
f2   = "0.5 * r2 / (r2 - r1 * (f1 - 1) / sqrt(1 - (f1 - 1)**2))"
