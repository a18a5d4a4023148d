# =============================================================================
# ota_buf.toml             Small drawn-block configuration of the table tests
# =============================================================================
[[corner]]
name = "tt"
process = "tt"

[[bench]]
name = "buf_offset"
deck = "benches/vcm.sp"

[[spec]]
name      = "buf_offset_sigma"
figure    = "buf_offset.vos_mv"
samples   = 2
statistic = "sigma"
max       = 1.5
unit      = "mV"
