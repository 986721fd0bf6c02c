title = "refused"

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
expr = "p1"
sense = "largest"

[[objective]]
name = "f2"
expr = "p2"

[[rule]]
name = "circle"
expr = "1 - p1**2 - p2**2"
