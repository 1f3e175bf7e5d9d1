# ------------------------------------------------------------------------------
# config.toml  rows and corners of the datasheet tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.98
temp    = 105
res     = "low"
cap     = "low"

[[spec]]
name   = "gain"
figure = "noise.gain_pct"
min    = -3
max    = 3
unit   = "%"

[[spec]]
name   = "margin"
figure = "noise.margin_mv"
min    = 0
unit   = "mV"

[[spec]]
name      = "offset"
figure    = "noise.offset_mv"
min       = -20
max       = 20
unit      = "mV"
samples   = 4
statistic = "3sigma"

[[spec]]
name    = "spread"
figure  = "noise.spread"
stretch = true
max     = 1

[[spec]]
name   = "later"
figure = "model.agree_pct"
min    = -2
max    = 2
unit   = "%"
