# ----------------------------------------------------------------------------
# garbled.toml   description cut off mid-table
# ----------------------------------------------------------------------------

kit = "sky130A"

[[pair]]
name    = "pair_x"
device  = "nfet_01v8_lvt
w       = 1.0
