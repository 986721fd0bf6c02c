# A capacitor group of a made-up kind, with a capacitor's keys and no fingers
[ota.miller_upper]
device = "nokit"
w      = 44.0
l      = 19.0
