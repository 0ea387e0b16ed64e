letra-sense offset: comparator trip point against x at 0 fF
* ==============================================================================
* offset.sp  trip point of y against the sampled CDS output
* ==============================================================================

.include ../circuits/bias.spice
.include ../circuits/delay_line.spice
.include ../circuits/level_up.spice
.include ../circuits/level_down.spice
.include ../circuits/sensor_drive.spice
.include ../circuits/ota_fc.spice
.include ../circuits/cmfb_sc.spice
.include ../circuits/charge_amp.spice
.include ../circuits/cds.spice
.include ../circuits/comparator.spice
.include sg13g2_stdcell.spice
.include phase_logic.inc
.include frontend_rig.inc

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2
.param cdiff=0 cpar=2p vstep=0 yspan=30m
.param tramp0={trelease+2*period} tramp1={trelease+14*period}
* The run stops once the decision on the last strobe of the ramp (at 0.3 of a
* period after it) is read, before the next CLK rise.
.param tstop={trelease+14.2*period}

* y ramps by 2.5 mV (0.83 fF) a cycle through the integrator's capacitance,
* which reads the trip point to +-0.42 fF against the +-5 fF row
vyp    yp_src 0 pwl(0 0 0.5u 0 {tramp} {1.1-yspan/4} {tramp0} {1.1-yspan/4} {tramp1} {1.1+yspan/4})
ryp    yp_src YP 1k
cyp    YP 0 20p
vyn    yn_src 0 pwl(0 0 0.5u 0 {tramp} {1.1+yspan/4} {tramp0} {1.1+yspan/4} {tramp1} {1.1-yspan/4})
ryn    yn_src YN 1k
cyn    YN 0 20p

.tran 20n {tstop} uic
.csparam vs_v={vs}
.csparam release_s={trelease}
.csparam period_s={period}
.csparam stop_s={tstop}

.control
* XSPICE devices cut the truncation tolerance to 1, which doubles the time points.
set xtrtol=7
save YP YN DEC VDDA CLK
run
let cf = 2 * @c.xcfref.c1[capacitance]
echo "cf_f $&cf" > offset.txt
echo "vs_v $&vs_v" >> offset.txt
echo "release_s $&release_s" >> offset.txt
echo "period_s $&period_s" >> offset.txt
echo "stop_s $&stop_s" >> offset.txt
wrdata offset.dat v(YP)-v(YN) v(DEC)/v(VDDA) v(CLK)
* End here, since batch mode would run the .tran or .ac line a second time.
quit
.endc

.end
