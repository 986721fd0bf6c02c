# ----------------------------------------------------------------------------
# units_zero.toml     Source with no units
# ----------------------------------------------------------------------------

# Widths and lengths are in um, w for one finger.  A group with units is that
# many identical units of the given fingers, mirrored from a 10 uA unit.

# ============================================================================
# DN output stage
# ============================================================================

[dn_stage.source]
device  = "nfet_01v8"
w       = 10.0
l       = 1.0
fingers = 2
units   = 0

[dn_stage.switch]
device  = "nfet_01v8"
w       = 2.5
l       = 0.15
fingers = 2

[dn_stage.cascode]
device  = "nfet_01v8"
w       = 10.0
l       = 0.5
fingers = 5

# ============================================================================
# UP output stage
# ============================================================================

[up_stage.source]
device  = "pfet_01v8"
w       = 10.0
l       = 1.0
fingers = 4
units   = 5

[up_stage.switch]
device  = "pfet_01v8"
w       = 6.0
l       = 0.15
fingers = 4

[up_stage.cascode]
device  = "pfet_01v8"
w       = 10.0
l       = 0.5
fingers = 10

