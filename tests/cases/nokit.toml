# ----------------------------------------------------------------------------
# nokit.toml   description naming a kit that does not exist
# ----------------------------------------------------------------------------

kit = "nokit"

[[pair]]
name    = "pair_x"
device  = "nfet_01v8_lvt"
w       = 1.0
l       = 0.5
fingers = 4
