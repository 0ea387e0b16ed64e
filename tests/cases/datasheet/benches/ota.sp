* amplifier bench of the toy
.include ../circuits/amp.spice
xota in out vdd 0 amp
.end
