# ----------------------------------------------------------------------------
# small.limits.toml  limits of the crossings test case
# ----------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27
params  = { vtune_max = 1.2 }

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = { vtune_max = 1.2 }

[[spec]]
name   = "gain"
figure = "short.gain_db"
min    = 10
unit   = "dB"

[[spec]]
name    = "power"
figure  = "short.power_mw"
max     = 5
unit    = "mW"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name    = "gain_stretch"
figure  = "short.gain_db"
min     = 20
unit    = "dB"
stretch = true

[[spec]]
name    = "gain_mismatch"
figure  = "short.gain_db"
min     = 10
unit    = "dB"
samples = 10

[[spec]]
name   = "other_bench"
figure = "long.settle_ns"
max    = 5
unit   = "ns"
