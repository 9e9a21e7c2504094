kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = 0
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 10
unit = "dB"
about = "Gain at the full-power code"

[[spec]]
name = "power"
figure = "amp.power_mw"
max = 5
unit = "mW"
about = "Supply power at the full-power code"

[[spec]]
name = "level_cal"
figure = "cal_model.level_err_db"
max = 1.5
unit = "dB"
about = "Calibrated level error on the model"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "a digital bench"
about = "Failed checks of the logic's bench"

[[spec]]
name = "h2"
figure = "amp.h2_dbc"
max = -30
unit = "dBc"
stretch = true
about = "Second harmonic, |H2| over the fundamental"
