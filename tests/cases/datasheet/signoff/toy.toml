include = "signoff/toy.limits.toml"
name    = "toy"

[library]
cells     = ["amp", "core", "top"]
schematic = "circuits/{cell}.spice"

[[cell]]
name   = "core"
layout = "gds/core.gds"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name    = "frontend"
command = "python3 -m points"
cell    = ["top"]

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "ca_loop"
deck = "benches/ca_loop.sp"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[spec]]
name   = "ota_dc_gain"
figure = "ota.dc_gain_db"
min    = 70
unit   = "dB"

[[spec]]
name   = "bias_vcm"
figure = "ota.vcm_v"
min    = 0.99
max    = 1.21
unit   = "V"
