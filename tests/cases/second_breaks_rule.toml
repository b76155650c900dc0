# ----------------------------------------------------------------------------
# second_breaks_rule.toml   good cell, then a gate 5 nm too short
# ----------------------------------------------------------------------------

kit = "sky130A"

[[pair]]
name    = "pair_good"
device  = "nfet_01v8_lvt"
w       = 1.0
l       = 0.5
fingers = 4

[[pair]]
name    = "pair_short"
device  = "nfet_01v8_lvt"
w       = 1.0
l       = 0.345
fingers = 4
