# ----------------------------------------------------------------------------
# stages_narrow_switch.toml     Switch rows at their least height
# ----------------------------------------------------------------------------

# Widths and lengths are in um, w for one finger.  The 0.665 um switch
# fingers are narrower than their three straps, so the row's height and
# the place of its straps stop following w, and the switch row is raised
# over a cascode of 2.93 um fingers.

# ============================================================================
# DN output stage
# ============================================================================

[dn_stage.source]
device  = "nfet_01v8"
w       = 1.01
l       = 0.73
fingers = 2
units   = 5

[dn_stage.cascode]
device  = "nfet_01v8"
w       = 2.93
l       = 1.55
fingers = 5

[dn_stage.switch]
device  = "nfet_01v8"
w       = 0.665
l       = 0.15
fingers = 2

# ============================================================================
# UP output stage
# ============================================================================

[up_stage.source]
device  = "pfet_01v8"
w       = 1.01
l       = 0.73
fingers = 4
units   = 5

[up_stage.cascode]
device  = "pfet_01v8"
w       = 2.93
l       = 1.55
fingers = 20

[up_stage.switch]
device  = "pfet_01v8"
w       = 0.665
l       = 0.15
fingers = 4
