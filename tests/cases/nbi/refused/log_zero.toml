title = "refused"

[[parameter]]
name = "p1"
lo   = 0.0
hi   = 2.0
log  = true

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
