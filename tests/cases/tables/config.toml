include = "tables/limits.toml"

[[spec]]
name    = "phase_noise_stretch"
figure  = "model.pn_1mhz_dbc"
max     = -102
unit    = "dBc/Hz"
stretch = true
