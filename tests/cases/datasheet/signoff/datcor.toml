# ============================================================================
# datcor.toml  rows of a small configuration for the datasheet cases
# ============================================================================
include = "signoff/rows.toml"

[[spec]]
name   = "hysteresis_window"
figure = "hysteresis.window_mv"
