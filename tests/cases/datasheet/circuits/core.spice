* core
.subckt core in out vdd vss
xa in mid vdd vss
+ amp
xc mid out cap_cmim w=10u l=10u
.ends
