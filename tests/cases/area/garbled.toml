# ----------------------------------------------------------------------------
# garbled.toml        Coefficient file cut off inside a table header
# ----------------------------------------------------------------------------

[row.nfet_01v8.source]
gate_length  =    1.0000
gate_pitch   =    0.2800
ends         =    0.5400
over_width   =    1.0400
least_height =    1.6100

[row.nfet_01v8.casc
