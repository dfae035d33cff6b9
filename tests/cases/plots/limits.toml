# limits.toml: two corners of the coil curves

kind = "models"

[[corner]]
name    = "typical"
process = "tt"
temp    = 27
params  = {topmetal2_sheet = 0.011}

[[corner]]
name    = "hot_heavy"
process = "ss"
temp    = 125
params  = {topmetal2_sheet = 0.015}
