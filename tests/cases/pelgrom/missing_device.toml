# Test table without pfet_01v8_lvt

[nfet_01v8]
a_vt   = 5.0
a_beta = 1.0

[pfet_01v8]
a_vt   = 6.0
a_beta = 0.0

[nfet_01v8_lvt]
a_vt   = 5.5
a_beta = 0.5
