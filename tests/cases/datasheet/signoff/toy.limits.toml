kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = { vddd = 1.2 }

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "wcs"
cap     = "wcs"
params  = { vddd = 1.08 }

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 125
res     = "bcs"
cap     = "bcs"
params  = { vddd = 1.32 }

[[spec]]
name   = "function"
figure = "function.level_ff"
min    = 45
max    = 55
unit   = "fF"

[[spec]]
name   = "sensitivity"
figure = "frontend.sensitivity_error_pct"
min    = -5
max    = 5
unit   = "%"

[[spec]]
name      = "offset"
figure    = "offset.offset_ff"
min       = -5
max       = 5
unit      = "fF"
samples   = 2
statistic = "3sigma"

[[spec]]
name    = "parasitic"
figure  = "frontend.sensitivity_change_pct"
max     = 1
unit    = "%"
corners = ["slow_cold"]

[[spec]]
name   = "phase_margin"
figure = "ca_loop.pm_sense_deg"
min    = 55
unit   = "deg"
at     = { cpar = ["2p", "5p"] }

[[spec]]
name   = "resolution"
figure = "model.resolution_ff"
max    = 0.5
unit   = "fF"

[[spec]]
name    = "resolution_stretch"
figure  = "model.resolution_ff"
max     = 0.2
unit    = "fF"
stretch = true
