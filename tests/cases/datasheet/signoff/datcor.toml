# ============================================================================
# datcor.toml  rows of a small configuration for the datasheet cases
# ============================================================================
include = "signoff/datcor.limits.toml"

[[spec]]
name   = "hysteresis_window"
figure = "hysteresis.window_mv"
