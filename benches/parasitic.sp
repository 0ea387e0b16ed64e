letra-sense parasitic: sensitivity at 2 and 5 pF per input
* ==============================================================================
* parasitic.sp  sampled x at +-50 fF with 2 and 5 pF per input
* ==============================================================================

.include frontend_rig.inc

.param cdiff=0

* y held at zero through the integrator's capacitance
vyp    yp_src 0 pwl(0 0 0.5u 0 {tramp} 1.1)
ryp    yp_src YP 1k
cyp    YP 0 20p
vyn    yn_src 0 pwl(0 0 0.5u 0 {tramp} 1.1)
ryn    yn_src YN 1k
cyn    YN 0 20p

.csparam vs_v={vs}

.control
* Six cycles after the release, x is read just before the CLK rise at 9.5 us.
save XP XN
echo "" > parasitic.txt
foreach cp 2e-12 5e-12
  foreach cd -50e-15 50e-15
    alterparam cpar = $cp
    alterparam cdiff = $cd
    reset
    tran 20n 9.6u uic
    let xdiff = v(XP) - v(XN)
    meas tran x_v find xdiff at=9.499u
    echo "point $cp $cd $&x_v" >> parasitic.txt
  end
end
let cf = (@c.xca.xcfp1.c1[capacitance] + @c.xca.xcfp2.c1[capacitance] + @c.xca.xcfn1.c1[capacitance] + @c.xca.xcfn2.c1[capacitance]) / 2
echo "cf_f $&cf" >> parasitic.txt
echo "vs_v $&vs_v" >> parasitic.txt
.endc

.end
