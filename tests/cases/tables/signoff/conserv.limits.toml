# =============================================================================
# conserv.limits.toml      Limits of the table tests
# =============================================================================
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "ff_hot"
process = "ff"

[[corner]]
name = "ss_cold_rlow"
process = "ss"

[[corner]]
name = "ff_hot_rhigh"
process = "ff"

[[spec]]
name = "gain_1k"
figure = "midband.gain_db"
min = 39
max = 41
unit = "dB"

[[spec]]
name = "offset"
figure = "midband.vos_mv"
min = -50
max = 50
unit = "mV"
corners = ["tt", "ss_cold", "ff_hot"]
samples = 2

[[spec]]
name = "trim_code"
figure = "trim.code"
min = 4
max = 26

[[spec]]
name = "model_corner"
figure = "model.fc_error_pct"
max = 10
unit = "%"
corners = ["tt"]

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
min = 45
unit = "dB"
stretch = true
corners = ["tt"]
