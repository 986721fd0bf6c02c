# ----------------------------------------------------------------------------
# minimum.toml      Minimum of f1 held by one rule alone
# ----------------------------------------------------------------------------

# The rule holds p1 at 0.5 + (p2 - 1)**2 / 4, so f1 is least, 0.5, at
# p2 = 1. The rule's row is twice p1's distance from that curve, so
# relaxing the row by one unit lets f1 fall by one half.

title = "minimum case: f1 held by one rule"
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
expr = "(p2 - 1.5)**2"

[[rule]]
name = "curve"
expr = "2 * (p1 - 0.5) - 0.5 * (p2 - 1)**2"
