include = "signoff/gm_core.toml"
name = "gm_core_dr8"

# the channel's fourth corner, which the block's own configuration leaves out
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
