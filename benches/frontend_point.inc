* ==============================================================================
* frontend_point.inc  one point of the loop-free front end
* ==============================================================================
* y is held at zero through the integrator's capacitance. Four cycles after the
* release, x is read just before the CLK rise at 7.5 us, and the input common
* mode is read there and at the clamp opening (B2) before it. x moves by less
* than 1e-5 of itself a cycle from then on (+-50 fF at every corner), and the
* run stops before the CLK rise, whose edges cost the most time points.

* A 1 TOhm shunt on every node carries the comparator latch through the supply
* ramp, where its nodes float (design failure 2.13).
.options rshunt=1e12

vyp    yp_src 0 pwl(0 0 0.5u 0 {tramp} 1.1)
ryp    yp_src YP 1k
cyp    YP 0 20p
vyn    yn_src 0 pwl(0 0 0.5u 0 {tramp} 1.1)
ryn    yn_src YN 1k
cyn    YN 0 20p

.csparam vs_v={vs}
.csparam half_v={vdd/2}

.control
* XSPICE devices cut the truncation tolerance to 1, which doubles the time points.
set xtrtol=7
set numdgt=10
save XP XN SP SN CLP
tran 20n 7.5u uic

let xdiff = v(XP) - v(XN)
let input_cm = (v(SP) + v(SN)) / 2
meas tran x_v find xdiff at=7.499u
meas tran clamp_open when v(CLP)=$&half_v fall=1 td=6.9u
meas tran cm_open find input_cm at=$&clamp_open
meas tran cm_sample find input_cm at=7.499u
let cm_change_v = cm_sample - cm_open
let cf_f = 2 * @c.xcfref.c1[capacitance]
let source_v = vs_v
print x_v cm_change_v cf_f source_v > point.txt
quit
.endc
