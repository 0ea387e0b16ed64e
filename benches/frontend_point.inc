* ==============================================================================
* frontend_point.inc  one point of the loop-free front end
* ==============================================================================
* y is held at zero through the integrator's capacitance. x is read just
* before the sampling CLK rise, and the input common mode is read there and at
* the clamp opening (B2) before it. x still moves by about 1e-5 of itself a
* cycle there, and the run stops before the CLK rise, whose edges cost the
* most time points.

vyp    yp_src 0 pwl(0 0 0.5u 0 {tramp} 1.1)
ryp    yp_src YP 1k
cyp    YP 0 20p
vyn    yn_src 0 pwl(0 0 0.5u 0 {tramp} 1.1)
ryn    yn_src YN 1k
cyn    YN 0 20p

.csparam vs_v={vs}
.csparam half_v={vdd/2}
.csparam stop_s={tsample}
.csparam read_s={tsample-1n}
.csparam search_s={topen-0.1u}

.control
* XSPICE devices cut the truncation tolerance to 1, which doubles the time points.
set xtrtol=7
set numdgt=10
save XP XN SP SN CLP
tran 20n $&stop_s uic

let xdiff = v(XP) - v(XN)
let input_cm = (v(SP) + v(SN)) / 2
meas tran x_v find xdiff at=$&read_s
* One measure finds the clamp opening and reads the common mode there, since
* a time substituted into a command keeps six digits (0.1 ns past 10 us) and
* the common mode moves by several mV a nanosecond at that edge.
meas tran cm_open find input_cm when v(CLP)=$&half_v fall=1 td=$&search_s
meas tran cm_sample find input_cm at=$&read_s
let cm_change_v = cm_sample - cm_open
let cf_f = 2 * @c.xcfref.c1[capacitance]
let source_v = vs_v
print x_v cm_change_v cf_f source_v > point.txt
quit
.endc
