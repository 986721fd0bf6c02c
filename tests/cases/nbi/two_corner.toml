# ----------------------------------------------------------------------------
# two_corner.toml      Two-corner analytic case: envelope of two circles
# ----------------------------------------------------------------------------

# At corner a the circle rule is centred on (1, 1.2), at corner b on
# (1.2, 1), both of radius 1, and the objectives are the parameters at both.
# A sizing must hold at both corners, so the front is the upper envelope of
# the two lower-left arcs. It runs from (0.2, 1) on the arc of b to (1, 0.2)
# on the arc of a, and the arcs cross at (0.4, 0.4): circle@b is active for
# f1 below 0.4 and circle@a above.

title = "two-corner case: envelope of two shifted circles"
step  = 1e-7
corners = ["a", "b"]

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 2.2

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 2.2

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2"

[[rule]]
name = "circle"
expr = { a = "1 - (p1 - 1)**2 - (p2 - 1.2)**2", b = "1 - (p1 - 1.2)**2 - (p2 - 1)**2" }

[front]
lo     = 0.2
hi     = 1.0
f2     = "maximum(1.2 - sqrt(1 - (f1 - 1)**2), 1 - sqrt(1 - (f1 - 1.2)**2))"
active = ["circle@a", "circle@b"]

[[front.sensitivity]]
rule = "circle@b"
lo   = 0.2
hi   = 0.4
f1   = "r1 / (2 * (r1 * (1.2 - f1) + r2 * (1 - f2)))"
f2   = "r2 / (2 * (r1 * (1.2 - f1) + r2 * (1 - f2)))"

[[front.sensitivity]]
rule = "circle@a"
lo   = 0.4
hi   = 1.0
f1   = "r1 / (2 * (r1 * (1 - f1) + r2 * (1.2 - f2)))"
f2   = "r2 / (2 * (r1 * (1 - f1) + r2 * (1.2 - f2)))"
