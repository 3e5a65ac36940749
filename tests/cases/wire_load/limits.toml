kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rspread = 1.0, cspread = 1.0, cwire = 0.15e-15 }

[[spec]]
name = "output_low"
figure = "tuning.low_ghz"
max = 6.0
unit = "GHz"

[[spec]]
name = "output_high"
figure = "tuning.high_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "tuning.overlap_pct"
min = 200
unit = "%"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 6
max = 14
unit = "MHz"

[[spec]]
name = "random_jitter_stretch"
figure = "model.jitter_ps"
max = 3.5
unit = "ps"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
