kind = "models"

[[corner]]
name = "typical"
vdd  = 1.2

[[corner]]
name = "slow"
vdd  = 1.08

[[spec]]
name   = "function"
figure = "osc.swing_mvpp"
min    = 400
unit   = "mVpp"

[[spec]]
name   = "startup_mismatch"
figure = "startup.t90_ns"
max    = 40
unit   = "ns"

[[spec]]
name    = "model_frequency"
figure  = "model.freq_error_pct"
max     = 1
unit    = "%"
