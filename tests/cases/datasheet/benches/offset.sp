* offset bench of the toy, which includes the core without placing it
.include ../circuits/amp.spice
.include ../circuits/core.spice
xamp in out vdd 0 amp
.end
