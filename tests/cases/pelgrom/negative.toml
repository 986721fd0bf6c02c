# Test table with a_vt of nfet_01v8_lvt just below zero

[nfet_01v8]
a_vt   = 5.0
a_beta = 1.0

[pfet_01v8]
a_vt   = 6.0
a_beta = 0

[nfet_01v8_lvt]
a_vt   = -0.001
a_beta = 0.5

[pfet_01v8_lvt]
a_vt   = 11
a_beta = 0.0
