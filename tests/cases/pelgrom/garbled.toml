# Test table whose nfet_01v8 section is cut short

[nfet_01v8
a_vt   = 5.0
a_beta = 1.0
