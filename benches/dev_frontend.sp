dev_frontend front-end transient
* ==============================================================================
* dev_frontend.sp  front-end transient, x against sensor imbalance
* ==============================================================================

* ==============================================================================
* Circuits and models
* ==============================================================================

.include ../circuits/ota_fc.spice
.include ../circuits/cmfb_sc.spice
.include ../circuits/charge_amp.spice
.include ../circuits/cds.spice
.include ../circuits/sensor_drive.spice

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2
.param cpar=2p dc=50f
.options method=gear reltol=1e-4

* ==============================================================================
* Supplies, bias and stimulus
* ==============================================================================

vdda   VDDA 0    pwl(0 0 2u {vdd})
vss    VSS  0    0

vvs    vsx  0    pwl(0 0 2u 1.5)
rvs    vsx  VS   50

iibca  ibca 0    10u
ribca  ibca IBCA 1k
iibcd  ibcd 0    10u
ribcd  ibcd IBCDS 1k

vvcm   vcmx 0    1.1
rvcm   vcmx VCM  10k

* ==============================================================================
* Phases, reset held for the first 4 us
* ==============================================================================

vrst   rstx  0 pulse({vdd} 0 4.503u 1n 1n 505n 1u)
vrstb  rstbx 0 pulse(0 {vdd} 4.503u 1n 1n 505n 1u)
vclp   clpx  0 pulse({vdd} 0 4.506u 1n 1n 502n 1u)
vclpb  clpbx 0 pulse(0 {vdd} 4.506u 1n 1n 502n 1u)
vstm   stmx  0 pulse(0 {vdd} 4.509u 1n 1n 496n 1u)
vstmb  stmbx 0 pulse({vdd} 0 4.509u 1n 1n 496n 1u)
vsmp   smpx  0 pulse(0 {vdd} 509n 1n 1n 493n 1u)
vsmpb  smpbx 0 pulse({vdd} 0 509n 1n 1n 493n 1u)
vhld   hldx  0 pulse(0 {vdd} 9n 1n 1n 493n 1u)
vhldb  hldbx 0 pulse({vdd} 0 9n 1n 1n 493n 1u)

rrst   rstx  RST  100
rrstb  rstbx RSTB 100
rclp   clpx  CLP  100
rclpb  clpbx CLPB 100
rstm   stmx  STM  100
rstmb  stmbx STMB 100
rsmp   smpx  SMP  100
rsmpb  smpbx SMPB 100
rhld   hldx  HLD  100
rhldb  hldbx HLDB 100

* ==============================================================================
* Bench sensor and parasitics
* ==============================================================================

cplus  SDRV SP   {1p + dc/2}
cminus SDRV SN   {1p - dc/2}
cparp  SP   0    {cpar}
cparn  SN   0    {cpar}

* ==============================================================================
* Front end
* ==============================================================================

xdrive VDDA VSS VS SDRV SP SN CLP CLPB STM STMB                  sensor_drive
xca    VDDA VSS SP SN CAP CAN VCM IBCA RST RSTB SMP SMPB HLD HLDB charge_amp
xcds   VDDA VSS CAP CAN XP XN VCM IBCDS CLP CLPB SMP SMPB HLD HLDB cds

* comparator input caps
xcxp   XP   VSS  cap_cmim w=12.86u l=12.86u
xcxn   XN   VSS  cap_cmim w=12.86u l=12.86u

.save v(XP) v(XN) v(CAP) v(CAN) v(SP) v(SN) i(vdda)

.control
set xlist = ( )
foreach dcval -50f -25f 0 25f 50f
  alterparam dc = $dcval
  reset
  tran 1n 8u uic
  let x = v(XP) - v(XN)
  let spcm = (v(SP) + v(SN))/2
  meas tran xend find x at=7.999u
  meas tran xprev find x at=6.999u
  meas tran cm_reset find spcm at=7.49u
  meas tran cm_sense find spcm at=7.99u
  meas tran idd avg i(vdda) from=7u to=8u
  let cm_step_mv = (cm_sense - cm_reset)*1e3
  echo "cm_step_mv = $&cm_step_mv"
  set xlist = ( $xlist "($&xend)" )
end

* best-fit line through the five points
compose xv values $xlist
compose cv values (-50) (-25) 0 25 50
let xm = mean(xv)
let slope = mean((cv - mean(cv))*(xv - xm))/mean((cv - mean(cv))^2)
let residual = xv - xm - slope*(cv - mean(cv))
let sens_mv_per_ff = slope*1e3
let nonlinearity_pct = 100*vecmax(abs(residual))/(slope*100)
print xv
echo "sens_mv_per_ff = $&sens_mv_per_ff"
echo "nonlinearity_pct = $&nonlinearity_pct"
.endc

.end
