* loop bench of the toy
.include ../circuits/core.spice
xca in out vdd 0 core
.end
