# ----------------------------------------------------------------------------
# small.toml  configuration of the crossings test case
# ----------------------------------------------------------------------------
include = "signoff/small.limits.toml"

[library]
cells     = ["amp", "bias"]
schematic = "cells/{cell}.spice"

[spice]
options = "reltol=1e-4 method=gear"

[[bench]]
name = "short"
deck = "benches/short.sp"
post = "python3 -m slatone.post.short"

[[spec]]
name   = "own_gain"
figure = "short.gain_db"
max    = 30
unit   = "dB"
