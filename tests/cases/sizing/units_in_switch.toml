# ----------------------------------------------------------------------------
# valid.toml          Charge pump sizes as committed
# ----------------------------------------------------------------------------

# Widths and lengths are in um, w for one finger.  A group with units is that
# many identical units of the given fingers, mirrored from a 10 uA unit.

# ============================================================================
# DN output stage
# ============================================================================

[dn_stage.source]
device  = "nfet_01v8"
w       = 10.0
l       = 1.01
fingers = 2
units   = 5

[dn_stage.switch]
units   = 2
device  = "nfet_01v8"
w       = 2.5
l       = 0.15
fingers = 2

[dn_stage.cascode]
device  = "nfet_01v8"
w       = 10.0
l       = 0.51
fingers = 5

# ============================================================================
# UP output stage
# ============================================================================

[up_stage.source]
device  = "pfet_01v8"
w       = 10.0
l       = 1.01
fingers = 4
units   = 5

[up_stage.switch]
device  = "pfet_01v8"
w       = 6.0
l       = 0.15
fingers = 4

[up_stage.cascode]
device  = "pfet_01v8"
w       = 10.0
l       = 0.51
fingers = 10

# ============================================================================
# Bias network
# ============================================================================

# Cascode gate resistors of about 21 kOhm (rn) and 30 kOhm (rp) at 10 uA.
# They hold the DN source drains near 0.13 V and the UP source drains near
# 0.2 V from their rails at tt, lengths chosen against the droop of each
# stage's current at the window edges.
[bias.rn]
device  = "res_high_po_0p35"
l       = 17.5

[bias.rp]
device  = "res_high_po_0p35"
l       = 25.0

# ============================================================================
# Steering driver
# ============================================================================

[driver.delay_n]
device  = "nfet_01v8"
w       = 1.01
l       = 0.15
fingers = 1

[driver.delay_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[driver.gate_n]
device  = "nfet_01v8"
w       = 1.01
l       = 0.15
fingers = 1

[driver.gate_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 2

[driver.out_n]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 2

[driver.out_p]
device  = "pfet_01v8"
w       = 4.0
l       = 0.15
fingers = 2

# ============================================================================
# OTA
# ============================================================================

# Input pairs, steering devices and top sources are sized for the offset
# rows. The MIM capacitors are stacked over the hold gate.

[ota.reference_n]
device  = "nfet_01v8"
w       = 4.0
l       = 1.01
fingers = 1

[ota.reference_p]
device  = "pfet_01v8"
w       = 10.0
l       = 4.01
fingers = 4

[ota.reference_cascode]
device  = "pfet_01v8"
w       = 10.0
l       = 0.51
fingers = 4

[ota.cascode_gate_n]
device  = "nfet_01v8"
w       = 2.0
l       = 1.01
fingers = 1

[ota.cascode_gate_p]
device  = "pfet_01v8"
w       = 0.42
l       = 0.65
fingers = 1

[ota.bottom_gate_p]
device  = "pfet_01v8"
w       = 10.0
l       = 4.01
fingers = 1

[ota.bottom_gate_n]
device  = "nfet_01v8"
w       = 0.42
l       = 10.0
fingers = 1

[ota.crossover_p]
device  = "pfet_01v8"
w       = 10.0
l       = 4.01
fingers = 1

[ota.crossover_n]
device  = "nfet_01v8"
w       = 0.5
l       = 2.01
fingers = 1

[ota.replica_p]
device  = "pfet_01v8_lvt"
w       = 5.2
l       = 1.01
fingers = 1

[ota.replica_ab_p]
device  = "pfet_01v8_lvt"
w       = 12.0
l       = 1.01
fingers = 1

[ota.replica_ab_n]
device  = "nfet_01v8_lvt"
w       = 2.0
l       = 1.01
fingers = 1

[ota.replica_n]
device  = "nfet_01v8"
w       = 2.6
l       = 1.01
fingers = 1

[ota.tail_p]
device  = "pfet_01v8"
w       = 9.0
l       = 2.01
fingers = 4

[ota.pair_p]
device  = "pfet_01v8_lvt"
w       = 10.0
l       = 3.0
fingers = 6

[ota.steer_p]
device  = "pfet_01v8_lvt"
w       = 10.0
l       = 1.05
fingers = 4

[ota.tail_n]
device  = "nfet_01v8"
w       = 8.0
l       = 1.01
fingers = 1

[ota.pair_n]
device  = "nfet_01v8_lvt"
w       = 10.0
l       = 3.0
fingers = 3

[ota.steer_n]
device  = "nfet_01v8_lvt"
w       = 13.0
l       = 1.05
fingers = 2

[ota.top]
device  = "pfet_01v8"
w       = 10.0
l       = 4.01
fingers = 8

[ota.top_cascode]
device  = "pfet_01v8"
w       = 10.0
l       = 0.51
fingers = 4

[ota.copy_n]
device  = "nfet_01v8_lvt"
w       = 1.01
l       = 1.01
fingers = 1

[ota.copy_p]
device  = "pfet_01v8_lvt"
w       = 12.0
l       = 1.01
fingers = 1

[ota.bottom_cascode]
device  = "nfet_01v8"
w       = 4.0
l       = 0.51
fingers = 1

[ota.bottom]
device  = "nfet_01v8"
w       = 6.0
l       = 6.0
fingers = 1

[ota.ab_n]
device  = "nfet_01v8_lvt"
w       = 1.01
l       = 1.01
fingers = 1

[ota.ab_p]
device  = "pfet_01v8_lvt"
w       = 6.0
l       = 1.01
fingers = 1

[ota.out_p]
device  = "pfet_01v8_lvt"
w       = 10.0
l       = 1.01
fingers = 6

[ota.out_n]
device  = "nfet_01v8"
w       = 10.0
l       = 1.01
fingers = 3

[ota.miller_lower]
device  = "cap_mim_m3_1"
w       = 44.5
l       = 19.0

[ota.miller_upper]
device  = "cap_mim_m3_2"
w       = 44.0
l       = 19.0

[ota.hold]
device  = "pfet_g5v0d10v5"
w       = 45.0
l       = 19.5
fingers = 1
