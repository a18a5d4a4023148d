# =============================================================================
# gct_core.toml            Small core configuration of the table tests
# =============================================================================
[[corner]]
name = "tt"
process = "tt"

[[bench]]
name = "gct"
deck = "benches/vcm.sp"

[[spec]]
name      = "gct_offset_sigma"
figure    = "gct.vos_mv"
samples   = 2
statistic = "sigma"
max       = 11
unit      = "mV"
