# =============================================================================
# conserv.toml             Small channel configuration of the table tests
# =============================================================================
include = "signoff/conserv.limits.toml"

[[cell]]
name   = "gct_core"
layout = "build/gds/gct_core.gds"

[[bench]]
name = "midband"
deck = "benches/midband.sp"

[[bench]]
name = "vcm"
deck = "benches/vcm.sp"

[[bench]]
name = "trim"
command = "python3 -m conserv.trim --bench"
cell = ["bias", "gct_core"]

[[bench]]
name = "powerup"
deck = "benches/vcm.sp"

[[spec]]
name = "vcm_level"
figure = "vcm.vcm_v"
min = 0.97
max = 1.03
unit = "V"
at = {temp = [0, 27, 70]}
