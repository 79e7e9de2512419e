# ============================================================================
# rows.toml  included rows for the datasheet cases
# ============================================================================
[[spec]]
name   = "model_lock"
figure = "model.lock_time_us"

[[spec]]
name    = "model_jitter_tolerance"
figure  = "model.jitter_tolerance_uipp"
stretch = true

[[spec]]
name   = "ring_integ_lsb"
figure = "ring.integ_lsb_pct"
