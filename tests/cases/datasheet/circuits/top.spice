* top
.subckt top in out vdd vss
xcore in out vdd vss core
.ends
