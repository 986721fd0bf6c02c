# Test table of round coefficients for the reader's tests

[nfet_01v8]
a_vt   = 5.0
a_beta = 1.0

[pfet_01v8]
a_vt   = 6.0
a_beta = 0

[nfet_01v8_lvt]
a_vt   = 5.5
a_beta = 0.5

[pfet_01v8_lvt]
a_vt   = 11
a_beta = 0.0
