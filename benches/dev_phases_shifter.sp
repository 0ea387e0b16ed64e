dev_phases_shifter  level_up delays into 0.3 pF
* ==============================================================================
* dev_phases_shifter.sp  level_up rise and fall delays
* ==============================================================================

.include ../circuits/level_up.spice
.include sg13g2_stdcell.spice

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supplies and input
* ------------------------------------------------------------------------------

vddd   vddd  0     {vddd}
vdda   vdda  0     {vdd}
vin    in_src 0    pulse(0 {vddd} 5n 0.3n 0.3n 50n 100n)

* input through two kit inverters, as from the phase decode
xdrv1  in_b  in_src vddd 0 sg13g2_inv_1
xdrv2  in    in_b   vddd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* device under test and load
* ------------------------------------------------------------------------------

xlu    vddd vdda 0 in out outb level_up
xl1    out   0 cap_cmim w=14.14u l=14.14u
xl2    outb  0 cap_cmim w=14.14u l=14.14u

.tran 20p 110n

.control
run
let vh = v(vdda)[0] / 2
let vl = v(vddd)[0] / 2
meas tran in_r    when v(in)=$&vl   rise=1
meas tran in_f    when v(in)=$&vl   fall=1
meas tran out_r   when v(out)=$&vh  rise=1
meas tran out_f   when v(out)=$&vh  fall=1
meas tran outb_f  when v(outb)=$&vh fall=1
meas tran outb_r  when v(outb)=$&vh rise=1
let rise_ns  = (out_r - in_r) * 1e9
let fall_ns  = (out_f - in_f) * 1e9
let riseb_ns = (outb_f - in_r) * 1e9
let fallb_ns = (outb_r - in_f) * 1e9
let skew_ns  = rise_ns - fall_ns
print rise_ns fall_ns riseb_ns fallb_ns skew_ns

* 10 to 90 % edges
let v10 = v(vdda)[0] * 0.1
let v90 = v(vdda)[0] * 0.9
meas tran r10 when v(out)=$&v10 rise=1
meas tran r90 when v(out)=$&v90 rise=1
meas tran f90 when v(out)=$&v90 fall=1
meas tran f10 when v(out)=$&v10 fall=1
let edge_rise_ns = (r90 - r10) * 1e9
let edge_fall_ns = (f10 - f90) * 1e9
print edge_rise_ns edge_fall_ns

* no static current once settled
meas tran idd_static_na avg i(vdda) from=45n to=54n
let idd_static_na = -idd_static_na * 1e9
print idd_static_na
.endc

.end
