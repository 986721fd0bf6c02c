# ----------------------------------------------------------------------------
# garbled.toml        Sizing file cut off inside a table header
# ----------------------------------------------------------------------------

[dn_stage.source
device  = "nfet_01v8"
w       = 10.0
