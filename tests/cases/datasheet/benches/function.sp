* function bench of the toy
.include ../circuits/top.spice
xdut in out vdd 0 top
.control
* an instance named here is no circuit: xnot a b nothing
run
.endc
.end
