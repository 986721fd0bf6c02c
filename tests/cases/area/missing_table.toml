# ----------------------------------------------------------------------------
# missing_table.toml     Coefficient file that holds the capacitor alone
# ----------------------------------------------------------------------------

[capacitor.cap_mim_m3_1]
enclose      =    0.1400
space        =    0.8400
