# ----------------------------------------------------------------------------
# knee.toml      Analytic case with a sharp knee
# ----------------------------------------------------------------------------

# The front is f2 = (exp(-20 f1) - exp(-20)) / (1 - exp(-20)), which falls
# from (0, 1) with slope -20 and is almost flat beyond f1 = 0.3. Evenly
# spread weights put the points of a weighted sum close together at the
# knee. Below f2 = 1e-8 the front is flat to the eye, so the lexicographic
# step ends the minimum of f2 near f1 = 0.92.

title = "knee case: exponential front with strong curvature"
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
name = "knee"
expr = "p2 - (exp(-20 * p1) - exp(-20)) / (1 - exp(-20))"

[front]
lo     = 0.0
hi     = 1.0
f2     = "(exp(-20 * f1) - exp(-20)) / (1 - exp(-20))"
active = ["knee"]

[[front.sensitivity]]
rule = "knee"
lo   = 0.0
hi   = 1.0
f1   = "r1 / (r2 + r1 * 20 * exp(-20 * f1) / (1 - exp(-20)))"
f2   = "r2 / (r2 + r1 * 20 * exp(-20 * f1) / (1 - exp(-20)))"
