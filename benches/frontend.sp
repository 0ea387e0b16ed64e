letra-sense frontend: sampled CDS output across the input range
* ==============================================================================
* frontend.sp  sampled x at five sensor values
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
echo "" > frontend.txt
foreach cd -50e-15 -25e-15 0 25e-15 50e-15
  alterparam cdiff = $cd
  reset
  tran 20n 9.6u uic
  let xdiff = v(XP) - v(XN)
  meas tran x_v find xdiff at=9.499u
  echo "point $cd $&x_v" >> frontend.txt
end
let cf = (@c.xca.xcfp1.c1[capacitance] + @c.xca.xcfp2.c1[capacitance] + @c.xca.xcfn1.c1[capacitance] + @c.xca.xcfn2.c1[capacitance]) / 2
echo "cf_f $&cf" >> frontend.txt
echo "vs_v $&vs_v" >> frontend.txt
.endc

.end
