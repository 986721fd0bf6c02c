# ----------------------------------------------------------------------------
# sphere.toml      Three objectives whose minima are not unique
# ----------------------------------------------------------------------------

# A sizing must lie outside the unit sphere, so the front is the octant of
# its surface and every point on it has f1^2 + f2^2 + f3^2 = 1. f1 = 0 is
# reached anywhere on the disk p1 = 0, p2^2 + p3^2 >= 1, so a plain minimum
# of f1 is only weakly Pareto. The lexicographic step takes it to the vertex
# (0, 0, 1), and the minima of f2 and f3 to (1, 0, 0) and (0, 1, 0).

title = "three-objective case: octant of the unit sphere"
step  = 1e-7

[settings]
k = 4

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 1.5

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 1.5

[[parameter]]
name = "p3"
lo   = 0.0
hi   = 1.5

[[objective]]
name = "f1"
expr = "p1"

[[objective]]
name = "f2"
expr = "p2"

[[objective]]
name = "f3"
expr = "p3"

[[rule]]
name = "sphere"
expr = "p1**2 + p2**2 + p3**2 - 1"
