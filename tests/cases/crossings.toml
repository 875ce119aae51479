include = "signoff/hall_fe.toml"
name = "hall_fe_crossings"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_high"
process = "ss"
vdd = 1.98
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ss_hot_passives_low"
process = "ss"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_passives_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
