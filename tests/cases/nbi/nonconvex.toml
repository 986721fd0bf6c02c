# ----------------------------------------------------------------------------
# nonconvex.toml      Mildly nonconvex analytic case
# ----------------------------------------------------------------------------

# The front is p2 = 1 - p1 + 0.06 sin(2 pi p1) from (0, 1) to (1, 0). It is
# concave for p1 below 0.5, where it bulges away from the origin beyond the
# line between the individual minima, and convex above. Its slope stays
# between -1.38 and -0.62, so every point is Pareto. A weighted sum reaches
# only p1 = 0 and p1 from 0.715 to 1, where 0.715 solves tan(2 pi p1) =
# 2 pi p1, the tangent from (0, 1).

title = "nonconvex case: bulge away from the origin for f1 below 0.5"
step  = 1e-7

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 1.5

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 1.5

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2"

[[rule]]
name = "bulge"
expr = "p2 - (1 - p1 + 0.06 * sin(2 * pi * p1))"

[front]
lo     = 0.0
hi     = 1.0
f2     = "1 - f1 + 0.06 * sin(2 * pi * f1)"
active = ["bulge"]

[[front.sensitivity]]
rule = "bulge"
lo   = 0.0
hi   = 1.0
f1   = "r1 / (r1 * (1 - 2 * pi * 0.06 * cos(2 * pi * f1)) + r2)"
f2   = "r2 / (r1 * (1 - 2 * pi * 0.06 * cos(2 * pi * f1)) + r2)"
