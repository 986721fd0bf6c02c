# ----------------------------------------------------------------------------
# stages_switch_taller.toml     Switch rows taller than the cascode rows
# ----------------------------------------------------------------------------

# Widths and lengths are in um, w for one finger.  The switch fingers are
# 4 um wider than the cascode's, so the switch row sets the upper height.

# ============================================================================
# DN output stage
# ============================================================================

[dn_stage.source]
device  = "nfet_01v8"
w       = 10.0
l       = 1.01
fingers = 2
units   = 5

[dn_stage.cascode]
device  = "nfet_01v8"
w       = 2.0
l       = 1.01
fingers = 20

[dn_stage.switch]
device  = "nfet_01v8"
w       = 6.0
l       = 0.15
fingers = 2

# ============================================================================
# UP output stage
# ============================================================================

[up_stage.source]
device  = "pfet_01v8"
w       = 10.0
l       = 1.01
fingers = 2
units   = 5

[up_stage.cascode]
device  = "pfet_01v8"
w       = 2.0
l       = 1.01
fingers = 20

[up_stage.switch]
device  = "pfet_01v8"
w       = 6.0
l       = 0.15
fingers = 2
