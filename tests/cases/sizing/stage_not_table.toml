# ----------------------------------------------------------------------------
# stage_not_table.toml      DN stage given as a number
# ----------------------------------------------------------------------------

dn_stage = 1

[up_stage.source]
device  = "pfet_01v8"
w       = 10.0
l       = 1.0
fingers = 4
units   = 5
