letra-sense offset: comparator trip point against x at 0 fF
* ==============================================================================
* offset.sp  trip point of y against the sampled CDS output
* ==============================================================================

.include frontend_rig.inc

.param cdiff=0 yspan=30m
.param tramp0={trelease+2*period} tramp1={trelease+22*period}
.param tstop={trelease+23*period}

* y ramps by 1.5 mV a cycle through the integrator's capacitance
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
save YP YN DEC VDDA CLK
run
let cf = (@c.xca.xcfp1.c1[capacitance] + @c.xca.xcfp2.c1[capacitance] + @c.xca.xcfn1.c1[capacitance] + @c.xca.xcfn2.c1[capacitance]) / 2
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
