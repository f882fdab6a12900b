# Crossed corners, run once outside CI with `signoff sim tests/cases/crossed_corners.toml BENCH --corner NAME`
include = "signoff/tick_steer.toml"
name = "tick_steer_crossed"

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { dvdd = 1.08 }

[[corner]]
name = "slow_hot_low"
process = "ss"
vdd = 2.7
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { dvdd = 1.08 }

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 2.7
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { dvdd = 1.08 }

[[corner]]
name = "fast_passives_slow"
process = "ff"
vdd = 3.6
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { dvdd = 1.32 }

[[corner]]
name = "slow_passives_fast"
process = "ss"
vdd = 2.7
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { dvdd = 1.08 }

# skewed MOS corners, typical passives: slow nFET with fast pFET weakens every level shifter's
# pull-down against its pull-up, and fs is its mirror
[[corner]]
name = "sf_cold_high"
process = "sf"
vdd = 3.6
temp = -40
params = { dvdd = 1.08 }

[[corner]]
name = "sf_hot_high"
process = "sf"
vdd = 3.6
temp = 125
params = { dvdd = 1.08 }

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 2.7
temp = -40
params = { dvdd = 1.08 }

[[corner]]
name = "sf_hot_low"
process = "sf"
vdd = 2.7
temp = 125
params = { dvdd = 1.08 }

[[corner]]
name = "fs_cold_high"
process = "fs"
vdd = 3.6
temp = -40
params = { dvdd = 1.08 }

[[corner]]
name = "fs_hot_high"
process = "fs"
vdd = 3.6
temp = 125
params = { dvdd = 1.08 }

[[corner]]
name = "fs_cold_low"
process = "fs"
vdd = 2.7
temp = -40
params = { dvdd = 1.08 }

[[corner]]
name = "fs_hot_low"
process = "fs"
vdd = 2.7
temp = 125
params = { dvdd = 1.08 }
