# ----------------------------------------------------------------------------
# stages_folded.toml     Long narrow sources that fold into two rows
# ----------------------------------------------------------------------------

# Widths and lengths are in um, w for one finger.  Both stages draw their
# 24 source fingers in two rows, which beats one row by about 6%.

# ============================================================================
# DN output stage
# ============================================================================

[dn_stage.source]
device  = "nfet_01v8"
w       = 4.0
l       = 0.51
fingers = 4
units   = 6

[dn_stage.cascode]
device  = "nfet_01v8"
w       = 4.0
l       = 0.51
fingers = 2

[dn_stage.switch]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 2

# ============================================================================
# UP output stage
# ============================================================================

[up_stage.source]
device  = "pfet_01v8"
w       = 4.0
l       = 0.51
fingers = 4
units   = 6

[up_stage.cascode]
device  = "pfet_01v8"
w       = 4.0
l       = 0.51
fingers = 2

[up_stage.switch]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 2
