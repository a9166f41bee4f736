# ----------------------------------------------------------------------------
# small.limits.toml  limits of the crossing-table test case
# ----------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[spec]]
name   = "gain"
figure = "short.gain_db"
min    = 10
unit   = "dB"
about  = "small-signal gain of the short bench"

[[spec]]
name    = "power"
figure  = "short.power_mw"
max     = 5
unit    = "mW"
about   = "supply power of the short bench"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name   = "settle"
figure = "long.settle_ns"
max    = 5
unit   = "ns"
about  = "settling of the long bench"
