# ----------------------------------------------------------------------------
# eight_corner.toml      Eight corners whose worst moves along the front
# ----------------------------------------------------------------------------

# The circle rule of corners k4, k5 and k6 is centred 0.3 from (1, 1) at 0,
# 45 and 90 degrees. The lower-left edge of their intersection is held by k5
# over the middle of the front, and each individual minimum lies where k5
# meets k4 or k6. The circles of the other corners are larger and never
# bind. f1 is worst at k0 where p2 is above 0.5 and at k1 below, f2 at k2
# where p1 is above 0.5 and at k3 below, and every other corner lies 0.5
# lower, so the worst corner of each objective changes along the front.

title   = "eight-corner case: worst corner moves along the front"
step    = 1e-7
corners = ["k0", "k1", "k2", "k3", "k4", "k5", "k6", "k7"]

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 2.5

[[parameter]]
name = "p2"
lo   = 0.0
hi   = 2.5

[[objective]]
name = "f1"

[objective.expr]
k0 = "p1 + 0.5 * (p2 - 0.5)"
k1 = "p1 - 0.5 * (p2 - 0.5)"
k2 = "p1 - 0.5"
k3 = "p1 - 0.5"
k4 = "p1 - 0.5"
k5 = "p1 - 0.5"
k6 = "p1 - 0.5"
k7 = "p1 - 0.5"

[[objective]]
name = "f2"

[objective.expr]
k0 = "p2 - 0.5"
k1 = "p2 - 0.5"
k2 = "p2 + 0.5 * (p1 - 0.5)"
k3 = "p2 - 0.5 * (p1 - 0.5)"
k4 = "p2 - 0.5"
k5 = "p2 - 0.5"
k6 = "p2 - 0.5"
k7 = "p2 - 0.5"

[[rule]]
name = "circle"

[rule.expr]
k0 = "1 - ((p1 - 1)**2 + (p2 - 1)**2) / 4"
k1 = "1 - ((p1 - 1)**2 + (p2 - 1)**2) / 4"
k2 = "1 - ((p1 - 1)**2 + (p2 - 1)**2) / 4"
k3 = "1 - ((p1 - 1)**2 + (p2 - 1)**2) / 4"
k4 = "1 - (p1 - 1.300000)**2 - (p2 - 1.000000)**2"
k5 = "1 - (p1 - 1.212132)**2 - (p2 - 1.212132)**2"
k6 = "1 - (p1 - 1.000000)**2 - (p2 - 1.300000)**2"
k7 = "1.21 - (p1 - 1)**2 - (p2 - 1)**2"
