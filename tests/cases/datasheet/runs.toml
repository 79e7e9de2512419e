# ============================================================================
# runs.toml  recorded runs for the datasheet cases
# ============================================================================
[ci]
commit   = "c1a82ff"
date     = "2026-12-21"
where    = "fresh clone, empty HOME, 8 cores"
cores    = 8
wall_min = 115
cpu_min  = 559

[[release]]
config  = "dualpath_core"
commit  = "4ff2494"
date    = "2026-12-21"
verdict = "PASS"

[[outside]]
figure = "Monitor span below and above zero"
value  = "217 and 232 mV"
source = "schematic"
bench  = "monitor"
corner = "tt"
commit = "c1a82ff"
