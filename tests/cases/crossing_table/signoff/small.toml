# ----------------------------------------------------------------------------
# small.toml  configuration of the crossing-table test case
# ----------------------------------------------------------------------------
include = "signoff/small.limits.toml"

[library]
cells     = ["amp"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "short"
deck = "benches/short.sp"
post = "python3 -m slatone.post.short"

[[corner]]
name    = "slow_cold_hv"
process = "ss"
vdd     = 1.32
temp    = -20

[[corner]]
name    = "fast_hot_lv"
process = "ff"
vdd     = 1.08
temp    = 85
